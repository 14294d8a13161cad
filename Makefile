# tahr-fda

CONFIG  := signoff/tahr_fda.toml
SIGNOFF ?= signoff
TCLSH   ?= tclsh
MAGIC   ?= magic
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk

CORE_CONFIG := signoff/tahr_fda_core.toml
FB_CONFIG := signoff/tahr_fda_fb.toml
MACRO_CONFIG := signoff/tahr_fda_macro.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# one process at a supply and temperature of its own
CORNER ?= tt
VDD    ?= 1.20
T      ?= 27
CORNER_BENCHES := cl ol loop latch thd power model

# the process corner that carries the resistor and capacitor corners with it
corner_name_tt := tt_27c
corner_name_ss := ss_85c
corner_name_ff := ff_85c

.PHONY: typ corners mc terms cross layout lvs pex paircap antenna symbol layout-png fit model thd-sweep nominal datasheet check measure-test clean

typ: layout
	$(SIGNOFF) sim $(CONFIG) cl --corner tt_27c

corners: layout
	@test -n "$(corner_name_$(CORNER))" || { echo "make corners: unknown corner '$(CORNER)', use tt, ss or ff" >&2; exit 2; }
	@awk -v v="$(VDD)" 'BEGIN { if (v !~ /^[0-9]*\.?[0-9]+$$/ || v < 1.08 || v > 1.32) exit 1 }' || \
		{ echo "make corners: VDD=$(VDD) is outside the supply range of 1.08 to 1.32 V" >&2; exit 2; }
	@awk -v t="$(T)" 'BEGIN { if (t !~ /^-?[0-9]*\.?[0-9]+$$/ || t < -20 || t > 85) exit 1 }' || \
		{ echo "make corners: T=$(T) is outside the temperature range of -20 to 85 C" >&2; exit 2; }
	@for bench in $(CORNER_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(corner_name_$(CORNER)) --at vdd=$(VDD) --at temp=$(T) || exit 1; \
	done

# fixed seeds, 100 samples at typical
mc: layout
	$(SIGNOFF) sim $(CONFIG) balance --corner tt_27c --samples 100

JOBS ?= $(shell nproc)

# Hashes of the input files, taken before and after a run outside CI and kept only when they
# agree, so that the datasheet can name the commit whose files the run saw
RUN_INPUTS := benches ip layout model 'signoff/*.toml'
hash_inputs = git ls-files -co --exclude-standard -z -- $(RUN_INPUTS) | xargs -0 sha256sum > $(1)
same_inputs = cmp -s $(1) $(2) || { echo "make $@: inputs changed during the run" >&2; diff $(1) $(2) >&2; exit 1; }

# error budget, one device group at a time, on the schematic and outside CI
terms:
	mkdir -p build
	$(call hash_inputs,build/terms.inputs)
	$(SIGNOFF) sim benches/terms.toml terms --schematic --samples 100 --corner ff_m20c --at vdd=1.08 -j $(JOBS) --out build/terms
	$(call hash_inputs,build/terms/inputs.sha256)
	@$(call same_inputs,build/terms.inputs,build/terms/inputs.sha256)

# True when a signoff sim run ($(1) its log, $(2) its exit status) stopped, or left a row unmeasured
# other than those in $(3). Exit status 1 alone means a missed row, which these runs report.
sim_failed = [ $(2) -gt 1 ] || ! grep -q '^Not a sign-off' $(1) \
	|| grep '^row [^,]*, not measured' $(1) | grep -qvE '^row ($(3)), '

# the whole process, supply and temperature cross, outside CI
# The gain-4 rows sweep gain4 on these benches themselves, and thd4 carries the gain-4 THD.
CROSS_BENCHES := cl ol loop latch thd thd4 response step srccm

# The model's card is interpolated at every point, so no row may go unmeasured.
CROSS_UNMODELLED :=

cross: layout
	@mkdir -p build/cross
	@: > build/cross/cross.log
	@for bench in $(CROSS_BENCHES); do \
		for part in main passive; do \
			if [ $$part = main ]; then \
				out=build/cross/$$bench; points="--corner tt_27c,ss_85c,ff_85c --at vdd=1.08,1.20,1.32 --at temp=-20,27,85"; \
			else \
				out=build/cross/$$bench-passive; points="--corner ss_passive_bcs,ff_passive_wcs --at vdd=1.08,1.32 --at temp=-20,85"; \
			fi; \
			$(SIGNOFF) sim benches/cross.toml $$bench -j $(JOBS) --samples 0 --out $$out $$points > $$out.log 2>&1; \
			status=$$?; \
			cat $$out.log >> build/cross/cross.log; \
			if $(call sim_failed,$$out.log,$$status,$(CROSS_UNMODELLED)); then \
				tail -n 20 $$out.log; exit 1; \
			fi; \
		done; \
	done
	@grep -E '^(row|Not a sign-off)' build/cross/cross.log

ALL_CORNERS := tt_27c,ss_85c,ss_m20c,ff_m20c,ff_85c

# the model's parameters from the block runs of each process at the temperatures of the
# fit_residual row, then committed by make model
FIT_CORNERS := tt_27c,ss_85c,ff_85c

fit: layout
	rm -rf build/model/params
	$(SIGNOFF) sim $(CONFIG) fit --corner $(FIT_CORNERS) -j $(JOBS) --out build/model/fit

model: fit
	mkdir -p model/params
	cp build/model/params/*.inc model/params/

# THD against amplitude on the model, with four transistor points at ss_m20c, outside CI
thd-sweep: layout
	$(call hash_inputs,build/thd_sweep.inputs)
	$(SIGNOFF) sim benches/thd_sweep.toml thdsweep --corner $(ALL_CORNERS) --at vdd=1.08 -j $(JOBS) \
		--out build/thd_sweep/run > build/thd_sweep.log 2>&1 || { tail -n 20 build/thd_sweep.log; exit 1; }
	$(TCLSH) benches/thd_sweep.tcl build/thd_sweep/run > build/thd_sweep/thd_sweep.csv
	$(call hash_inputs,build/thd_sweep/inputs.sha256)
	@$(call same_inputs,build/thd_sweep.inputs,build/thd_sweep/inputs.sha256)

# every bench behind the datasheet's rows at tt_27c and 1.20 V, the datasheet's typical column
# The fit is left out because it writes build/model/params.
NOMINAL_BENCHES := cl ol loop latch balance thd thd4 power model model_pd startup response step srccm noise \
	icmr cmstep pd pd_open wake supply

nominal: layout
	rm -rf build/nominal
	mkdir -p build/nominal
	$(call hash_inputs,build/nominal.inputs)
	@for bench in $(NOMINAL_BENCHES); do \
		echo "nominal: $$bench"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt_27c --at vdd=1.20 -j $(JOBS) --out build/nominal/$$bench \
			> build/nominal/$$bench.log 2>&1; \
		status=$$?; \
		if $(call sim_failed,build/nominal/$$bench.log,$$status,); then \
			tail -n 20 build/nominal/$$bench.log; exit 1; \
		fi; \
		grep '^row [^,]*, missed' build/nominal/$$bench.log || true; \
	done
	$(call hash_inputs,build/nominal/inputs.sha256)
	@$(call same_inputs,build/nominal.inputs,build/nominal/inputs.sha256)

# doc/datasheet.md and its plots from the last sign-off runs, make nominal, make terms, model/params
# and make thd-sweep
datasheet:
	$(TCLSH) doc/datasheet.tcl

# the drawn cells, the macro last because it reads the other two: GDS from each Magic script,
# then EXTBlock over every rppd, and the macro's LEF
LAYOUT_CELLS := tahr_fda_core tahr_fda_fb tahr_fda

layout:
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
		rm -f build/layout/$$cell.gds build/layout/$$cell.lef; \
		echo "magic: layout/$$cell.tcl"; \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { tail -n 5 build/layout/$$cell.log >&2; exit 1; }; \
		$(PYTHON_EXE) layout/extblock.py build/layout/$$cell.gds || exit 1; \
	done
	@test -s build/layout/tahr_fda.lef || { echo "make layout: Magic wrote no LEF" >&2; exit 1; }

lvs: layout
	$(SIGNOFF) run $(CORE_CONFIG) --only lvs
	$(SIGNOFF) run $(FB_CONFIG) --only lvs
	$(SIGNOFF) run $(MACRO_CONFIG) --only lvs

# extraction, then every bench of the amplifier on the extracted leaves
pex: layout
	$(SIGNOFF) run $(CORE_CONFIG) --only pex,spec
	$(SIGNOFF) run $(FB_CONFIG) --only pex,spec
	$(SIGNOFF) run $(CONFIG) --only spec

# each matched pair's wiring capacitance in the core's extraction (notes/cmrr-redraw.md)
paircap: layout
	$(SIGNOFF) extract $(CORE_CONFIG) tahr_fda_core
	$(TCLSH) layout/paircap.tcl build/extracted/tahr_fda_core.spice

# the kit's antenna deck, which signoff does not run, on every drawn cell
antenna: layout
	PYTHON_EXE=$(PYTHON_EXE) PDK_ROOT=$(PDK_ROOT) $(TCLSH) layout/antenna.tcl $(LAYOUT_CELLS)

# the xschem symbol, netlisted with its testbench and simulated on the schematic in both gains
XSCHEM  ?= xschem
NGSPICE ?= ngspice
SYMBOL_RUN := build/symbol
KIT_OSDI = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

# xschem exits with 0 on a missing symbol or a broken rcfile, so its log and netlist are read.
# The kit's spiceinit depends on PDK and on the folder that ngspice starts in, and the run folder
# gets its own with the OSDI models instead.
symbol:
	rm -rf $(SYMBOL_RUN)
	mkdir -p $(SYMBOL_RUN)
	PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
		$(XSCHEM) -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
		-o $(SYMBOL_RUN) -l $(SYMBOL_RUN)/xschem.log xschem/tahr_fda_test.sch \
		&& test -s $(SYMBOL_RUN)/tahr_fda_test.spice && ! grep -qi error $(SYMBOL_RUN)/xschem.log \
		&& ! grep -q 'IS MISSING' $(SYMBOL_RUN)/tahr_fda_test.spice \
		|| { cat $(SYMBOL_RUN)/xschem.log; echo "make symbol: no clean netlist" >&2; exit 1; }
	{ echo 'set num_threads=1'; \
		for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi '$(KIT_OSDI)/$$model.osdi'"; done; } \
		> $(SYMBOL_RUN)/.spiceinit
	cd $(SYMBOL_RUN) && SPICE_USERINIT_DIR=. $(NGSPICE) -b tahr_fda_test.spice > ngspice.log 2>&1 \
		|| { tail -n 20 ngspice.log; exit 1; }
	$(TCLSH) xschem/check.tcl $(SYMBOL_RUN)/ngspice.log

# the core and the whole macro, for the README
layout-png: layout
	@for cell in tahr_fda_core tahr_fda; do $(PYTHON_EXE) layout/plot.py $$cell || exit 1; done

# every configuration in signoff/, the included limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELL_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

# The rebuilt check runs ahead of the benches, so the fit is made first.
# The drawn cells' configurations are short and mostly on one core, so they run beside the
# amplifier's, each into a log that is printed once all have ended. Any exit status but 0 fails.
check: measure-test layout antenna symbol fit
	@echo "open items (signoff/pending):"; sed 's/^/  /' signoff/pending
	@rm -rf build/check; mkdir -p build/check
	@for config in $(CELL_CONFIGS); do \
		name=$$(basename $$config .toml); \
		{ $(SIGNOFF) run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; } & \
	done; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	wait; \
	for config in $(CELL_CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || { echo "make check: $$config failed" >&2; status=1; }; \
	done; \
	exit $$status

measure-test:
	$(TCLSH) tests/measure_test.tcl

clean:
	rm -rf build
