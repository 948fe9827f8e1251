# lo_synth: the two commands of the README, and what they need.
#   make loop [CHANNEL=LK]   the main job: the loop bench at the typical corner on one L-band channel (the
#                            specification's two runs: settling run, then ten cycles of the whole transistors)
#   make test                what CI runs: the project's tests and the whole sign-off, side by side
#   make loop-transistors    the whole transistor loop at tt, preset to lock and step (about 155 minutes; its
#                            result is recorded in the README, not judged by CI)
PYTHON  ?= python3
CHANNEL ?= LK
CONFIG  := signoff/lo_synth.toml

.PHONY: deps loop loop-transistors test pytest signoff tuning-ramp synth logic blocks clean

deps:
	@$(PYTHON) -c "import numpy, scipy, numba, cocotb, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q -r requirements.txt

loop: deps
	@$(PYTHON) -m model.channels $(CHANNEL)
	LO_CHANNEL=$(CHANNEL) signoff sim $(CONFIG) loop --corner tt

loop-transistors: deps
	@$(PYTHON) -m model.channels $(CHANNEL)
	LO_CHANNEL=$(CHANNEL) $(PYTHON) benches/design/loop_transistors.py

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

# the tests and the whole sign-off side by side (the tests take one core for a few minutes while the sign-off's
# first benches run); each one's output is printed whole when it ends
test:
	$(MAKE) -j2 --output-sync=target pytest signoff

# RV10's check: band 16's static tuning curve against a slow vctrl ramp at tt (about 20 minutes, one thread)
tuning-ramp: deps
	$(PYTHON) benches/design/tuning_ramp.py

# lo_ctrl through Yosys (read_slang): no latch, no logic loop
synth:
	yosys -q -s rtl/synth.ys

# the logic bench alone: synthesis, reset test, cocotb cases around the model's plant; prints failures = N
logic: deps
	$(PYTHON) benches/logic.py

# the measured blocks the logic bench and the tests read (tests/cases/blocks_{corner}.json), made by the model
# bench's measurement at each corner (generated files: rerun after a change of the cells)
blocks: deps
	@for c in tt ss_hot ff_cold; do \
	  MODEL_MEASURE_ONLY=1 signoff sim $(CONFIG) model --corner $$c --out build/blocks_$$c && \
	  cp build/blocks_$$c/spec/model/$$c/blocks.json tests/cases/blocks_$$c.json || exit 1; done

clean:
	rm -rf build
