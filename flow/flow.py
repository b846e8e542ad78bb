#!/usr/bin/env python3
# rx_logic through OpenROAD-flow-scripts

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
sys.path.insert(0, str(ROOT))

from swetra import layout  # noqa: E402
from swetra.spice import cpu_seconds  # noqa: E402

PLATFORM = "asap7"
DESIGN = "rx_logic"
# The detailed router took about the same CPU on four threads as on one, in a quarter of the
# wall time. The flow counts as one sign-off run however many threads it starts, so CI sets
# FLOW_THREADS to keep the threads in flight at or under the cores.
THREADS = int(os.environ.get("FLOW_THREADS", "4"))
if THREADS < 1:
    raise SystemExit(f"FLOW_THREADS must be a positive count, got {THREADS}")


def say(text):
    print(text, flush=True)


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        say("\n".join(tail))
        raise SystemExit(f"{command[0]} failed with exit {result.returncode}, see {log}")


def flow_variable(make, name):
    """A variable as the flow's Makefile sets it for this design."""
    out = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True)
    for line in out.stdout.splitlines():
        if line.startswith(f"{name}: "):
            values = line[len(name) + 2:].split()
            if values:
                return values
    raise SystemExit(f"the flow does not set {name}")


def timing(log, work, libraries, corner, odb, sdc, spef=None):
    """Runs the timing report of one corner on one netlist and returns its output."""
    for path in (odb, sdc, spef):
        if path is not None and not Path(path).is_file():
            raise SystemExit(f"the flow wrote no {path}")
    env = dict(os.environ, TIMED_CORNER=corner, TIMED_LIB_FILES=libraries[corner],
               TIMED_ODB=str(odb), TIMED_SDC=str(sdc), HELD_SDC=str(work / f"held_{corner}.sdc"))
    if spef is not None:
        env["TIMED_SPEF"] = str(spef)
    run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(FLOW / "report.tcl")],
        log, env=env)
    return Path(log).read_text()


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run through signoff")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not hold the flow of OpenROAD-flow-scripts")
    for tool in ("openroad", "yosys", "make"):
        if not shutil.which(tool):
            raise SystemExit(f"missing tool: {tool}")

    # Start from an empty work folder
    work = Path(folder).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    libraries = {corner: " ".join(flow_variable(make, f"{corner.upper()}_LIB_FILES"))
                 for corner in layout.CORNERS}

    # Synthesis, and the constraints on its netlist
    say(f"{DESIGN}: synthesis at the slow corner")
    run(make + [str(results / "1_synth.odb")], work / "synth.log")
    text = timing(work / "synth_timing.log", work, libraries, "slow",
                  results / "1_synth.odb", results / "1_synth.sdc")
    derate = layout.derate_pct(layout.held_derates(text))
    unclocked = "unclocked register" in layout.constraint_check(text)
    if derate <= 0 or unclocked:
        # Routing takes most of the flow's CPU, and its slacks would mean nothing. The
        # derate is printed, so that its row fails on its figure, and the slack and
        # routing rows fail with no figure.
        say("the constraints hold no derate or leave registers without a clock;"
            " the block is not placed or routed")
        say(f"derate_pct = {derate:.6g}")
        say(f"cpu_s = {cpu_seconds():.6g}")
        return

    # Place, tree, route and final report, without the GDS
    say(f"{DESIGN}: placement, clock tree and routing")
    run(make + [str(logs / "6_report.log"), str(results / "6_final.sdc")], work / "flow.log")

    # Timing of the routed block, one corner a session
    slacks = {}
    derates = []
    for corner in layout.CORNERS:
        say(f"{DESIGN}: timing of the routed block at the {corner} corner")
        text = timing(work / f"timing_{corner}.log", work, libraries, corner,
                      results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef")
        corner_slacks, corner_derate = layout.read_report(text, corner)
        slacks.update({(check, corner): slack for check, slack in corner_slacks.items()})
        derates.append(corner_derate)
        check = layout.constraint_check(text)
        say(f"constraint check at the {corner} corner:")
        say(check.strip() or "  clean")
        if "unclocked register" in check:
            raise SystemExit("registers without a clock: the slacks would leave them out")
    derate = min(derates)

    # Routing
    violations = layout.route_violations((logs / "5_2_route.log").read_text())

    for check in layout.CHECKS:
        for corner in layout.CORNERS:
            say(f"{check}_slack_{corner}_ps = {slacks[(check, corner)]:.6g}")
    say(f"derate_pct = {derate:.6g}")
    say(f"route_violations = {violations}")
    say(f"cpu_s = {cpu_seconds():.6g}")


if __name__ == "__main__":
    main()
