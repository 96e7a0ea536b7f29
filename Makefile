PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/renquad.toml
SIM := build/signoff/renquad.sim

.PHONY: deps test ci signoff layout layout-plot extracted line-drawn-ends loop loop-400 band-moves blocks logic behavioural-loop step-comparison gate-restart quad tap-mismatch detector-crossings plots clean

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q -n 8 tests

ci: test layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/renquad_line.toml

signoff:
	$(SIGNOFF) run $(CONFIG)

# DRAWN LINE
layout: deps
	$(PYTHON) layout/line_layout.py build/layout/renquad_line.gds

layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/layout/renquad_line.gds doc/layout.png

# Magic's netlist of the drawn line (build/extracted/renquad_line.spice), then its reduction for the
# benches: fingers merged, coupling to rails and static code nets moved to ground, nothing dropped.
extracted: layout
	$(SIGNOFF) extract signoff/renquad_line.toml renquad_line
	$(PYTHON) layout/reduce_extracted.py build/extracted/renquad_line.spice build/extracted/renquad_line_reduced.spice

# Band 0 code 0 through signoff at each corner, then band 9 code 63 on the same extracted netlist,
# outside sign-off, one corner at a time. A missed row goes on to the slow end, a missing netlist stops.
line-drawn-ends: layout
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim signoff/renquad_line.toml line --corner $$corner --out build/signoff/line.$$corner \
	    || echo "$$corner: line_min_drawn missed or not measured"; \
	  run=$(abspath build/signoff)/line.$$corner; \
	  test -f $$run/spec/line/$$corner/cells.spice || exit 1; \
	  SPICE_USERINIT_DIR=$$run/spice SIGNOFF_HEADER=$$run/spec/line/$$corner/header.spice \
	    SIGNOFF_NETLIST=$$run/spec/line/$$corner/cells.spice SIGNOFF_DIR=$$run/slow_end SIGNOFF_CORNER=$$corner \
	    $(PYTHON) benches/line_drawn.py --band 9 --code 63 || exit 1; \
	done

# CLOSED LOOP AT TYPICAL
loop: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(SIM).loop
	$(PYTHON) doc/plots.py lock $(SIM).loop/spec/loop/tt doc/lock_transient.png

blocks: deps
	for corner in tt ss ff; do $(SIGNOFF) sim $(CONFIG) blocks --corner $$corner --out $(SIM).blocks.$$corner || exit 1; done
	$(PYTHON) doc/plots.py tuning doc/tuning_curves.png $(foreach corner,tt ss ff,$(SIM).blocks.$(corner)/spec/blocks/$(corner)/line)

logic: deps
	$(PYTHON) tb/logic_bench.py --out build/logic

# ACQUISITION AT 400 MHZ
# One acquisition a corner at the slow end of the input range, corners side by side.
loop-400: deps
	mkdir -p build
	for corner in tt ss ff; do \
	  RENQUAD_LOOP_INPUT_MHZ=400 $(SIGNOFF) sim $(CONFIG) loop --corner $$corner --out $(SIM).loop400.$$corner \
	    > build/loop400.$$corner.log 2>&1 & \
	done; wait
	grep -H "=" build/loop400.*.log

# BAND MOVES
# A move down and a move up at each corner, one sign-off run a move and three at a time. Each run sweeps
# the bands near 1.25 ns, presets the loop next to a band end one band off the lock with the pair's
# restart entry at the swept equal delay, and prints every traced edge against its settled delay.
MOVES := ss.down ss.up tt.down tt.up ff.down ff.up
band-moves: deps
	mkdir -p build
	printf '%s\n' $(MOVES) | xargs -P 3 -I{} sh -c 'corner=$${1%.*}; move=$${1#*.}; \
	  RENQUAD_LOOP_BAND_MOVES=$$move $(SIGNOFF) sim $(CONFIG) loop --corner $$corner --out $(SIM).moves.$$1 \
	    > build/moves.$$1.log 2>&1 || echo "$$1: the run failed"' sh {}
	grep -H "band move\|=" $(foreach move,$(MOVES),build/moves.$(move).log)

# STEP COMPARISON
# Both loop decks of the bench against the same decks at 200 steps a cycle from the start, at tt and
# ss. The bench runs come first, because each reference repeats a bench deck. A comparison that
# fails is printed and the target goes on, so that every result is recorded.
STEP_CORNERS := tt ss
step-comparison: deps
	mkdir -p build
	for corner in $(STEP_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) loop --corner $$corner --out $(SIM).step.$$corner > build/step.$$corner.log 2>&1 & \
	done; wait
	for corner in $(STEP_CORNERS); do for deck in loop step; do \
	  SPICE_USERINIT_DIR=$(abspath $(SIM).step.$$corner)/spice $(PYTHON) benches/step_comparison.py run \
	    $(SIM).step.$$corner/spec/loop/$$corner/$$deck $(SIM).step.$$corner/reference_$$deck & \
	done; done; wait
	for corner in $(STEP_CORNERS); do for deck in loop step; do \
	  echo "$$corner $$deck"; \
	  $(PYTHON) benches/step_comparison.py compare $(SIM).step.$$corner/spec/loop/$$corner/$$deck \
	    $(SIM).step.$$corner/reference_$$deck || echo "$$corner $$deck: outside the tolerance"; \
	done; done

# GATE RESTART
# One drain and clear a corner on transistors (gate, line at the 800 MHz lock point, divider and
# harmonic check), corners side by side, then an entry and wake a corner on the gate bench's front
# end. The figures are in each run's command.log.
gate-restart: deps
	mkdir -p build
	for run in restart wake; do \
	  for corner in tt ss ff; do \
	    RENQUAD_GATE_RUN=$$run $(SIGNOFF) sim $(CONFIG) gate --corner $$corner --out $(SIM).$$run.$$corner \
	      > build/$$run.$$corner.log 2>&1 & \
	  done; wait; \
	done
	for run in restart wake; do for corner in tt ss ff; do \
	  echo "$$run $$corner"; cat $(SIM).$$run.$$corner/spec/gate/$$corner/command.log; \
	done; done

# QUADRATURE TRIM
# Eight mismatch samples at typical, QUAD_JOBS at a time (two unless given), each from the lock code
# search to the trimmed spacings at both codes of the dither, then each sample's record and the worst sample. Then the sensor
# alone at the logic's timing, a known skew in each direction, side by side. The bench is not in
# signoff/renquad.toml yet.
QUAD_SIM := build/signoff/quad
QUAD_JOBS ?= 2
quad: deps
	mkdir -p build/quad
	$(SIGNOFF) sim benches/quad.toml quad --corner tt --samples 8 -j $(QUAD_JOBS) --out $(QUAD_SIM) > build/quad/samples.log 2>&1 || true
	cat build/quad/samples.log
	$(PYTHON) benches/quad_bench.py summary --out $(QUAD_SIM)/spec/quad --samples 8
	printf '.lib %s tt\n.temp 27\n.param vdd=1.8\n' $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice > build/quad/typical.spice
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n' > build/quad/.spiceinit
	for direction in 1 -1; do \
	  $(PYTHON) benches/quad_bench.py sequence --header build/quad/typical.spice --direction $$direction \
	    --start $$([ $$direction = 1 ] && echo 0,0 || echo 1,1) --out build/quad/sequence$$direction \
	    > build/quad/sequence$$direction.log 2>&1 & \
	done; wait
	grep -H "=" build/quad/sequence*.log

# TAP LOAD MISMATCH
# Two tap loads on one driven tap, 40 fixed seeds at tt and then at ss, two seeds at a time. Each
# seed's deck holds a pair of the tap load of commit 5c35914 and a pair of the current one.
TAP_BEFORE := 5c35914
tap-mismatch: deps
	mkdir -p build/tap_mismatch
	git show $(TAP_BEFORE):analog/tap_load.spice > build/tap_mismatch/tap_load_$(TAP_BEFORE).spice
	for corner in tt ss; do \
	  $(PYTHON) benches/tap_mismatch.py --corner $$corner --seeds 40 \
	    --before build/tap_mismatch/tap_load_$(TAP_BEFORE).spice --out build/tap_mismatch/$$corner \
	    > build/tap_mismatch/$$corner.log 2>&1 || { tail -n 5 build/tap_mismatch/$$corner.log; exit 1; }; \
	  grep -v "^seed" build/tap_mismatch/$$corner.log; \
	done

# DETECTOR AT THE CROSSINGS
# The detector with its tap loads at ss with 1.71 V and -40 C and at ff with 1.71 V and 125 C:
# offset, history band, reference wake, standby current, eight fixed-seed samples of the crossing's
# own mismatch section and the static phase error estimate. One crossing at a time, two samples at once.
DETECTOR_RUN := build/detector_crossings
detector-crossings: deps
	mkdir -p $(DETECTOR_RUN)
	cat analog/tap_load.spice analog/detector.spice > $(DETECTOR_RUN)/cells.spice
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n' > $(DETECTOR_RUN)/.spiceinit
	printf '.lib %s ss\n.temp -40\n.param vdd=1.71\n' $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice > $(DETECTOR_RUN)/ss_cold.spice
	printf '.lib %s ff\n.temp 125\n.param vdd=1.71\n' $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice > $(DETECTOR_RUN)/ff_hot.spice
	for crossing in ss_cold ff_hot; do \
	  SPICE_USERINIT_DIR=$(abspath $(DETECTOR_RUN)) $(PYTHON) benches/detector_offset.py --header $(DETECTOR_RUN)/$$crossing.spice \
	    --netlist $(DETECTOR_RUN)/cells.spice --process $${crossing%_*} --out $(DETECTOR_RUN)/$$crossing --name $$crossing \
	    > $(DETECTOR_RUN)/$$crossing.log 2>&1 || { cat $(DETECTOR_RUN)/$$crossing.log; exit 1; }; \
	done
	grep -H "=\|by seed" $(DETECTOR_RUN)/*.log

behavioural-loop: deps
	$(PYTHON) benches/behavioural_loop.py --band 1 --fine 28 --out build/behavioural/all

plots: loop blocks

clean:
	rm -rf build
