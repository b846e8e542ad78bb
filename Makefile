# Swetra receiver slice

PYTHON_HOST ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/swetra.toml
CORNER ?= tt
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup channel blocks lane test signoff results clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_HOST) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Regenerate the channel subcircuit and its loss plot
channel: setup
	$(PYTHON) channel/make_channel.py --plot doc/img/channel_loss.png

# Block benches at one corner
blocks: setup
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# Whole transistor lane at one corner
lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

# Tables and plots of the datasheet from the last sign-off run
RUN := build/signoff/swetra/spec
results: setup
	$(PYTHON) doc/make_results.py --run $(RUN)
	$(PYTHON) benches/plot_lane.py $(RUN)/lane/ss_hot/lane doc/img/lane_eye_ss_hot.png --title "Slicer input, transistor lane at ss_hot (schematic), CI sign-off run"
	$(PYTHON) benches/plot_trim.py $(RUN) doc/img/trim_transfer.png

clean:
	rm -rf build
