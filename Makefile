# lo_synth: the two commands of the README, and what they need.
#   make loop [CHANNEL=LK]   the main job: the loop bench at the typical corner on one L-band channel (the
#                            specification's two runs: settling run, then ten cycles of the whole transistors)
#   make test                what CI runs: the layouts, the project's tests and the sign-off of every
#                            configuration in signoff/, side by side
#   make layout              the drawn blocks' GDS (build/gds, from layout/*.py); layout-png renders them
#   make crossings           the block benches at the specification's crossings (benches/crossings.toml, about
#                            140 core-minutes: recorded in doc/crossings.md, not run by make test)
#   make loop-transistors    the whole transistor loop at tt, preset to lock and step (about 155 minutes; its
#                            result is recorded in the README, not judged by CI)
PYTHON  ?= python3
CHANNEL ?= LK
CONFIG  := signoff/lo_synth.toml
# the layout scripts need the klayout module (requirements.txt; the kit's $PYTHON_EXE has it too)
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
DRAWN   := pfd_sr cp
GDS     := $(DRAWN:%=build/gds/%.gds)
MERGED  := $(DRAWN:%=build/extracted/merged/%.spice)

.PHONY: deps layout layout-png loop loop-transistors test pytest signoff signoff-drawn $(DRAWN:%=signoff-%) crossings tuning-ramp synth logic blocks clean

deps:
	@$(PYTHON) -c "import numpy, scipy, numba, cocotb, pytest, matplotlib, PIL, klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install -q -r requirements.txt

layout: $(GDS) $(MERGED)

build/gds/%.gds: layout/%.py layout/sg13.py
	$(KLAYOUT_PYTHON) layout/$*.py

# the extracted netlists that signoff simulates: Magic's, with each device's fingers as one instance (the
# configuration's cell_net entries emptied, signoff extract writes Magic's own)
build/extracted/merged/%.spice: build/gds/%.gds layout/merge_fingers.py
	signoff extract $(DRAWN:%=-D %_net=) $(CONFIG) $*
	$(PYTHON) layout/merge_fingers.py $*

# doc/layout.png, a generated file, from the built GDS
layout-png: deps layout
	$(PYTHON) doc/layout_png.py

loop: deps
	@$(PYTHON) -m model.channels $(CHANNEL)
	@$(MAKE) --no-print-directory layout
	LO_CHANNEL=$(CHANNEL) signoff sim $(CONFIG) loop --corner tt

loop-transistors: deps
	@$(PYTHON) -m model.channels $(CHANNEL)
	@$(MAKE) --no-print-directory layout
	LO_CHANNEL=$(CHANNEL) $(PYTHON) benches/design/loop_transistors.py

pytest: deps
	$(PYTHON) -m pytest -q tests

# the synthesizer on six cores; the drawn blocks' own configurations side by side, one core each, and the
# tests: no more runs than the 8 cores while the loop and model benches run
signoff: deps layout
	signoff run $(CONFIG) -j 6

signoff-drawn: $(DRAWN:%=signoff-%)

$(DRAWN:%=signoff-%): signoff-%: deps layout
	signoff run signoff/$*.toml -j 1

crossings: deps
	signoff run benches/crossings.toml

# the tests and the sign-offs side by side (the tests take one core for a few minutes while the sign-offs'
# first benches run); each one's output is printed whole when it ends
test: layout
	$(MAKE) -j4 --output-sync=target pytest signoff $(DRAWN:%=signoff-%)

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
