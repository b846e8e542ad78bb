# rx_logic on the asap7 platform
export PLATFORM         = asap7
export DESIGN_NAME      = rx_logic
export DESIGN_NICKNAME  = rx_logic

export SWETRA_FLOW      := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES    = $(sort $(wildcard $(SWETRA_FLOW)../rtl/*.sv))
export SDC_FILE         = $(SWETRA_FLOW)rx_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis maps onto the slow Liberty, and repair sees both corners
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# Leave the adders to ABC as prefix trees. Mapped onto the kit's full and half
# adder cells they ripple, and the 32-bit error counters miss the word clock.
export ADDER_MAP_FILE   =

# Keep the flops of clk_word on its rising edge. Flops without reset would
# otherwise take the falling edge of the divider's inverted net as DFFLQx4
# cells, and the tree builder gives each of them a clock net of its own.
# The platform sets this list after the design's, so it is overridden here
# whole, the platform's entries first.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DFFLQ*

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.45

# Pad each cell by two sites in global placement and one in detailed placement.
# Spread pins leave the router fewer access conflicts, which halved global
# routing and cut the detailed router by 8 %; four and two sites gained less.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Route on M2 to M5. M6 and M7 carried under 0.1 % of the global routes.
export MAX_ROUTING_LAYER = M5

# Buffer the inputs only. A buffer on the clk_word output makes the tree
# builder take that clock as already buffered and skip it.
export BUFFER_PORTS_ARGS = -inputs

# Repair both checks with a margin, so that routing parasitics keep them met
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10

# Route on the access points that pin access stored before global routing,
# instead of computing them again. These are the flow's own arguments plus
# -no_pin_access.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
