PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/renquad.toml
SIM := build/signoff/renquad.sim

.PHONY: deps test ci signoff loop blocks behavioural-loop plots clean

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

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

behavioural-loop: deps
	$(PYTHON) benches/behavioural_loop.py --band 1 --fine 28 --out build/behavioural/all

plots: loop blocks

clean:
	rm -rf build
