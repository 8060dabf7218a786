CORNER ?= typical
LSPREAD ?= 0
BENCHES ?=
RUNS ?= build/runs
CONFIGS = $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all bench trim test check rules datasheet clean layout sweep xschem

all: circuits/wetcoil_spiral.sp layout build/model/wetcoil.osdi

circuits/wetcoil_spiral.sp: tcl/spiral.tcl wetcoil.tcl Makefile
	tclsh wetcoil.tcl spiral -n 3.5 -w 10u -d 201.5u -s 2u -t 3u -f 2.44g > $@.new
	mv $@.new $@

build/model/wetcoil.osdi: model/wetcoil.va
	mkdir -p build/model
	openvaf $< -o $@

# drawn cells, each a magic script run in its own folder that writes CELL.gds there
LAYOUTS = wetcoil_core wetcoil_steer wetcoil_trim_switch wetcoil_input wetcoil_detector wetcoil_trim wetcoil_bias wetcoil_steer_drive wetcoil_decap
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/wetcoil_input.gds build/gds/wetcoil_detector.gds build/gds/wetcoil_bias.gds build/gds/wetcoil_steer_drive.gds \
    build/gds/wetcoil_decap.gds: layout/extblock.tcl

build/gds/%.gds: layout/%.tcl
	rm -rf build/gds/$*.run
	mkdir -p build/gds/$*.run
	cd build/gds/$*.run && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null > magic.log 2>&1
	test -s build/gds/$*.run/$*.gds || { tail -20 build/gds/$*.run/magic.log; exit 1; }
	mv build/gds/$*.run/$*.gds $@

# signoff empties a bench's run folder on every run, so each run is copied to RUNS/BENCH/CORNER
bench: all
	tclsh tcl/bench.tcl signoff/wetcoil.toml "$(CORNER)" --runs "$(RUNS)" --benches "$(BENCHES)"

# The search runs on the macro's own configuration, so it simulates the netlist of the sign-off
# benches, drawn cells from their extraction. The spread is in percent of the tool's inductance; the
# value reaches the shell through the environment. The run is copied to RUNS/trim/CORNER_lspreadX.
trim: export LSPREAD := $(LSPREAD)
trim: all
	@test -n "$$LSPREAD" || { echo "make trim: LSPREAD is empty; give the inductance spread in percent, for example LSPREAD=+6" >&2; exit 2; }
	@printf '%s\n' "$$LSPREAD" | grep -Eqx '[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)' || { echo "make trim: LSPREAD=$$LSPREAD is not a number of percent" >&2; exit 2; }
	@tclsh tcl/trim_run.tcl signoff/wetcoil.toml "$(CORNER)" "$$LSPREAD" --runs "$(RUNS)"

# the model's tank over the inductance spread at each corner, written to doc/sweep.md; each run of
# signoff empties its folder, so a corner's tables are copied out before the next corner runs
SWEEP_CORNERS ?= typical slow slow_cold fast
SWEEP_RUN = build/signoff/sweep.sim.sweep/spec/sweep
sweep: all
	rm -rf build/sweep
	@for corner in $(SWEEP_CORNERS); do \
	    echo "signoff sim benches/sweep.toml sweep --corner $$corner --samples 0"; \
	    signoff sim benches/sweep.toml sweep --corner $$corner --samples 0 || exit 1; \
	    mkdir -p build/sweep/$$corner; \
	    cp $(SWEEP_RUN)/$$corner/sweep.tsv $(SWEEP_RUN)/$$corner/response.tsv build/sweep/$$corner/ || exit 1; \
	done
	tclsh tcl/sweep.tcl doc/sweep.md build/sweep $(SWEEP_CORNERS)

check:
	tclsh tests/all.tcl

# the project's own measurement of LU.b and the wide-metal spacing rules on the drawn cells
PYTHON_EXE ?= python3
rules: $(LAYOUTS:%=build/gds/%.gds)
	$(PYTHON_EXE) rules/layout_rules.py $^

test: all check
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory xschem
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# The symbol's testbench netlisted by xschem in batch mode, then one AC point at typical on the
# schematics. ngspice loads the kit's device models through the kit's own .spiceinit.
xschem:
	rm -rf build/xschem
	mkdir -p build/xschem
	cd xschem && xschem -n -s -q -x -r --rcfile xschemrc -o ../build/xschem -N wetcoil_tb.spice wetcoil_tb.sch \
	    > ../build/xschem/netlist.log 2>&1 || { cat ../build/xschem/netlist.log; exit 1; }
	@! grep -q 'IS MISSING' build/xschem/wetcoil_tb.spice || { echo "make xschem: a symbol is missing from the netlist" >&2; exit 1; }
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/xschem/
	cd build/xschem && PDK=ihp-sg13g2 ngspice -b wetcoil_tb.spice > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@! grep -i 'error' build/xschem/run.log || { echo "make xschem: ngspice reports an error" >&2; exit 1; }
	@grep -E '^gain_db = [-+0-9.eE]+$$' build/xschem/run.log || { echo "make xschem: the testbench printed no gain_db" >&2; exit 1; }

# doc/datasheet.md, its plots, doc/benches.md and the README's results from one sign-off run;
# GDS names the layouts that run simulated and COMMIT its commit, when either is not this tree's
RUN ?= build/signoff/wetcoil
GDS ?= build/gds
COMMIT ?=
datasheet:
	@test -d "$(RUN)" || { echo "make datasheet: no run folder $(RUN); it comes from 'signoff run signoff/wetcoil.toml', which takes tens of minutes on 8 cores (doc/benches.md records the last CI run), or name another with RUN=" >&2; exit 2; }
	PYTHON_EXE=$(PYTHON_EXE) tclsh tcl/datasheet.tcl -gds $(GDS) $(if $(COMMIT),-commit $(COMMIT)) $(RUN)

clean:
	rm -rf build
