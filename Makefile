# tahr-fda

CONFIG  := signoff/tahr_fda.toml
SIGNOFF ?= signoff
TCLSH   ?= tclsh

# one process at a supply and temperature of its own
CORNER ?= tt
VDD    ?= 1.20
T      ?= 27
CORNER_BENCHES := cl ol loop latch thd power

# the process corner that carries the resistor and capacitor corners with it
corner_name_tt := tt_27c
corner_name_ss := ss_85c
corner_name_ff := ff_85c

.PHONY: typ corners mc check measure-test clean

typ:
	$(SIGNOFF) sim $(CONFIG) cl --corner tt_27c

corners:
	@test -n "$(corner_name_$(CORNER))" || { echo "make corners: unknown corner '$(CORNER)', use tt, ss or ff" >&2; exit 2; }
	@awk -v v="$(VDD)" 'BEGIN { if (v !~ /^[0-9]*\.?[0-9]+$$/ || v < 1.08 || v > 1.32) exit 1 }' || \
		{ echo "make corners: VDD=$(VDD) is outside the supply range of 1.08 to 1.32 V" >&2; exit 2; }
	@awk -v t="$(T)" 'BEGIN { if (t !~ /^-?[0-9]*\.?[0-9]+$$/ || t < -20 || t > 85) exit 1 }' || \
		{ echo "make corners: T=$(T) is outside the temperature range of -20 to 85 C" >&2; exit 2; }
	@for bench in $(CORNER_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(corner_name_$(CORNER)) --at vdd=$(VDD) --at temp=$(T) || exit 1; \
	done

# fixed seeds, 100 samples at typical
mc:
	$(SIGNOFF) sim $(CONFIG) dc --corner tt_27c --samples 100
	$(SIGNOFF) sim $(CONFIG) balance --corner tt_27c --samples 100

# every configuration in signoff/, the included limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: measure-test
	@echo "open items (signoff/pending):"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

measure-test:
	$(TCLSH) tests/measure_test.tcl

clean:
	rm -rf build
