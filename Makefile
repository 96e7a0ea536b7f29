PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/renquad.toml
SIM := build/signoff/renquad.sim

.PHONY: deps test ci signoff loop blocks logic behavioural-loop step-comparison plots clean

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q -n 8 tests

ci: test
	$(SIGNOFF) run $(CONFIG)

signoff:
	$(SIGNOFF) run $(CONFIG)

# CLOSED LOOP AT TYPICAL
loop: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(SIM).loop
	$(PYTHON) doc/plots.py lock $(SIM).loop/spec/loop/tt doc/lock_transient.png

blocks: deps
	for corner in tt ss ff; do $(SIGNOFF) sim $(CONFIG) blocks --corner $$corner --out $(SIM).blocks.$$corner || exit 1; done
	$(PYTHON) doc/plots.py tuning doc/tuning_curves.png $(foreach corner,tt ss ff,$(SIM).blocks.$(corner)/spec/blocks/$(corner)/line)

logic: deps
	$(PYTHON) tb/logic_bench.py --out build/logic

# The loop bench's step plan against 200 steps a cycle throughout, at typical. The bench run
# comes first, because the reference repeats its deck.
step-comparison: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(SIM).step
	SPICE_USERINIT_DIR=$(abspath $(SIM).step)/spice $(PYTHON) benches/step_comparison.py run $(SIM).step/spec/loop/tt/loop $(SIM).step/reference
	$(PYTHON) benches/step_comparison.py compare $(SIM).step/spec/loop/tt/loop $(SIM).step/reference

behavioural-loop: deps
	$(PYTHON) benches/behavioural_loop.py --band 1 --fine 28 --out build/behavioural/all

plots: loop blocks

clean:
	rm -rf build
