# Intrim build and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/intrim.toml
TCLSH ?= tclsh
CORNER ?= typ

.PHONY: all extract generate nodeset check-generated cases test tcltest signoff function blocks plots clean

all: check-generated function

generate:
	$(TCLSH) tools/gen_trim.tcl spice

# node guesses of the closed-loop benches, from simulations at the three corners, and the
# supply ramp that replaces them in the decks
nodeset:
	$(TCLSH) tools/gen_nodeset.tcl benches/nodeset.spice
	$(TCLSH) tools/gen_ramp_start.tcl benches/nodeset.spice benches/guesses.spice benches/ramp_start.spice benches/temperature_start.spice

check-generated:
	rm -rf build/gen && mkdir -p build/gen
	$(TCLSH) tools/gen_trim.tcl build/gen
	diff -u spice/trim_switches.sp build/gen/trim_switches.sp
	diff -u spice/input_stage.sp build/gen/input_stage.sp
	diff -u spice/intrim.sp build/gen/intrim.sp
	$(TCLSH) tools/gen_ramp_start.tcl benches/nodeset.spice build/gen/guesses.spice build/gen/ramp_start.spice build/gen/temperature_start.spice
	diff -u benches/temperature_start.spice build/gen/temperature_start.spice
	diff -u benches/guesses.spice build/gen/guesses.spice
	diff -u benches/ramp_start.spice build/gen/ramp_start.spice

cases:
	$(TCLSH) tests/cases/make_cases.tcl

tcltest:
	$(TCLSH) tests/all.tcl

signoff:
	$(SIGNOFF) run signoff/input_stage.toml
	$(SIGNOFF) run $(CONFIG)

test: check-generated model logic tcltest layout extract rules signoff

# the function bench simulates the extracted core with the model compiled for ngspice
function: extract model
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

# block benches by hand, one corner
blocks:
	for deck in benches/blocks/*_tb.sp; do tools/spicerun $$deck $(CORNER) || exit 1; done

# waveform plots of doc/plots, from hand runs at typ on the extracted core
plots: extract
	mkdir -p doc/plots
	for plot in startup function; do \
	  CORE=extracted WAVES="$$($(TCLSH) tools/plot_waves.tcl vectors $$plot)" tools/spicerun benches/$$plot.sp typ build/runs/plots/$$plot || exit 1; \
	  $(TCLSH) tools/plot_waves.tcl $$plot build/runs/plots/$$plot/waves.txt doc/plots/$${plot}_typ.png || exit 1; \
	done

clean:
	rm -rf build

# own measures of LU.b, the wide-metal spacing rules and the placement on the drawn core,
# then the kit's antenna deck on one thread; all three run, and any failure fails the target
PYTHON_EXE ?= python3
CORE_GDS := build/layout/input_stage.gds
.PHONY: rules placement
rules:
	status=0; \
	$(PYTHON_EXE) tools/rules/measure_rules.py $(CORE_GDS) || status=1; \
	$(PYTHON_EXE) tools/rules/measure_placement.py $(CORE_GDS) || status=1; \
	$(PYTHON_EXE) tools/rules/run_antenna.py $(CORE_GDS) build/rules/antenna || status=1; \
	exit $$status

placement:
	$(PYTHON_EXE) tools/rules/measure_placement.py $(CORE_GDS)

# drawn core, then magic's own drc on it
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
# magic's own output goes to build/layout/magic.log, and its last lines show on a failure
layout:
	mkdir -p build/layout
	$(MAGIC) layout/input_stage.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -n 20 build/layout/magic.log; exit 1; }
	test -s build/layout/input_stage.gds || { tail -n 20 build/layout/magic.log; exit 1; }
	$(MAGIC) layout/drc.tcl < /dev/null > build/layout/drc.log 2>&1 || { tail -n 20 build/layout/drc.log; exit 1; }
	grep 'magic drc' build/layout/drc.log

# extracted core for both sign-off configurations: Magic's netlist, with the schematic's selft=0
# on every npn13G2, without the dummies, whose terminals all lie on vss, and with the load
# wiring measured on the GDS in series with each rppd
extract: layout
	$(SIGNOFF) extract -D core_netlist= signoff/input_stage.toml input_stage --to build/layout/magic
	$(PYTHON_EXE) tools/rules/measure_wiring.py $(CORE_GDS) --annotate build/layout/input_stage.wiring
	$(TCLSH) tools/core_netlist.tcl build/layout/magic/input_stage.spice build/layout/input_stage.extracted.spice build/layout/input_stage.wiring

# verilog-a model of the amplifier, compiled for ngspice
OPENVAF ?= openvaf
.PHONY: model yield
model: build/model/intrim_va.osdi

build/model/intrim_va.osdi: model/intrim.va
	mkdir -p build/model
	$(OPENVAF) model/intrim.va -o $@

# production trim of 1000 model parts about the model bench's parameters at typ, with the spreads of the
# trim bench's samples in a sign-off run (SIGNOFF_RUN) and of mismatch draws made with their headers
yield: model
	$(SIGNOFF) sim -j 1 $(CONFIG) model --corner typ --out build/yield/bench
	$(TCLSH) tools/yield.tcl build/yield/bench/spec/model/typ $(SIGNOFF_RUN) build/model/intrim_va.osdi build/yield

# trim register for the d_cosim benches, compiled for Icarus
IVERILOG ?= iverilog
.PHONY: logic
logic: build/logic/trim_host.vvp

build/logic/trim_host.vvp: rtl/trim_reg.sv tb/trim_host.sv
	mkdir -p build/logic
	$(IVERILOG) -g2012 -o $@ tb/trim_host.sv rtl/trim_reg.sv

# datasheet plots of doc/plots, from the typ folders of a whole sign-off run
SIGNOFF_RUN ?= build/signoff/intrim
.PHONY: datasheet-plots
datasheet-plots:
	$(TCLSH) tools/plot_datasheet.tcl $(SIGNOFF_RUN) doc/plots
