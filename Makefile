CORNER ?= typical
LSPREAD ?= 0
BENCHES = gain gain_range compression tank_trim stability supply detector function spiral steer cm_impedance
CONFIGS = $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all bench trim test check datasheet clean

all: circuits/wetcoil_spiral.sp

circuits/wetcoil_spiral.sp: tcl/spiral.tcl wetcoil.tcl Makefile
	tclsh wetcoil.tcl spiral -n 2.5 -w 24u -d 355u -s 2u -t 3u -f 2.44g > $@.new
	mv $@.new $@

bench: all
	@for bench in $(BENCHES); do \
	    signoff sim signoff/wetcoil.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

trim: all
	signoff sim benches/trim.toml trim --corner $(CORNER) --at lspread=$(LSPREAD) --samples 0

check:
	tclsh tests/all.tcl

test: all check
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

datasheet:
	@echo "make datasheet: the datasheet is not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
