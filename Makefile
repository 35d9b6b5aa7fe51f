# Intrim build and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/intrim.toml
TCLSH ?= tclsh
CORNER ?= typ

.PHONY: all generate nodeset check-generated cases test tcltest signoff function blocks plots clean

all: check-generated function

generate:
	$(TCLSH) tools/gen_trim.tcl spice

# node guesses of the closed-loop benches, from simulations at the three corners
nodeset:
	$(TCLSH) tools/gen_nodeset.tcl benches/nodeset.spice

check-generated:
	rm -rf build/gen && mkdir -p build/gen
	$(TCLSH) tools/gen_trim.tcl build/gen
	diff -u spice/trim_switches.sp build/gen/trim_switches.sp
	diff -u spice/input_stage.sp build/gen/input_stage.sp
	diff -u spice/intrim.sp build/gen/intrim.sp

cases:
	$(TCLSH) tests/cases/make_cases.tcl

tcltest:
	$(TCLSH) tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

test: check-generated tcltest signoff

function:
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

# block benches by hand, one corner
blocks:
	for deck in benches/blocks/*_tb.sp; do tools/spicerun $$deck $(CORNER) || exit 1; done

# waveform plots of doc/plots, from hand runs at typ
plots:
	mkdir -p doc/plots
	WAVES="v(out) v(inp) v(vdd)" tools/spicerun benches/startup.sp typ build/runs/plots/startup
	$(TCLSH) tools/plot_waves.tcl startup build/runs/plots/startup/waves.txt doc/plots/startup_typ.png
	WAVES="v(out) v(inp_source) v(mid) v(ts) v(xamp.xcore.cn)-v(xamp.xcore.tail) v(xamp.xcore.cp)-v(xamp.xcore.tail)" \
	  tools/spicerun benches/function.sp typ build/runs/plots/function
	$(TCLSH) tools/plot_waves.tcl function build/runs/plots/function/waves.txt doc/plots/function_typ.png

clean:
	rm -rf build
