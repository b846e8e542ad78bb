# Swetra receiver slice

PYTHON_HOST ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/swetra.toml
CORNER ?= tt
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup channel blocks lane test signoff clean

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

clean:
	rm -rf build
