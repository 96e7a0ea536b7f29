PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/renquad.toml
SIM := build/signoff/renquad.sim

.PHONY: deps test ci signoff loop blocks behavioural-loop step-comparison plots clean

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q -n 4 tests

ci: test
	$(SIGNOFF) run $(CONFIG)

signoff:
	$(SIGNOFF) run $(CONFIG)

# CLOSED LOOP AT TYPICAL
loop: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(SIM).loop
	$(PYTHON) doc/plots.py lock $(SIM).loop/spec/loop/tt/loop doc/lock_transient.png

blocks: deps
	$(SIGNOFF) sim $(CONFIG) blocks --corner tt --out $(SIM).blocks
	$(PYTHON) doc/plots.py tuning $(SIM).blocks/spec/blocks/tt/line doc/tuning_curves.png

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
