# lo_synth: the two commands of the README, and what they need.
#   make loop [CHANNEL=LK]   the main job: the typical-corner transistor loop on one L-band channel
#   make test                what CI runs: the project's tests, then the whole sign-off
PYTHON  ?= python3
CHANNEL ?= LK
CONFIG  := signoff/lo_synth.toml

.PHONY: deps loop test pytest signoff clean

deps:
	@$(PYTHON) -c "import numpy, scipy, numba, cocotb, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q -r requirements.txt

loop: deps
	@$(PYTHON) -m model.channels $(CHANNEL)
	LO_CHANNEL=$(CHANNEL) signoff sim $(CONFIG) loop --corner tt

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
