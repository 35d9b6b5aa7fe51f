# Intrim

Intrim is a bipolar-input precision operational amplifier hard macro on IHP SG13G2, for the gain stage of a data-acquisition front end. It runs from one supply of 3.0 to 3.6 V over -40 to 85 C with the input common mode at VDD/2. The offset of the npn13G2 input pair is trimmed once, at 27 C, by the ratio of its collector loads. Because every term of the pair's offset is a ratio of like devices, the offset is proportional to absolute temperature, and a load ratio that cancels it at 27 C cancels its drift as well.

```
    VDD ─┬──────────────┬───────────────────┬──────────────┬────────────┐
         │              │                   │              │            │
    ┌────┴─────┐  ┌─────┴───────────────┐  ┌┴───────────┐ ┌┴──────────┐ │
    │ ptat_ref │  │ input_stage         │  │ second_    │ │ output_   │ │
    │ dVBE     │  │ 48 + 48 npn pair,   │  │ stage      │ │ stage     │ │
    │ cell,    ├──┤ hv cascodes, drain  ├──┤ hv NMOS    ├─┤ CS PMOS,  ├─┴─ OUT
    │ start-up │  │ clamps, VBE boot-   │  │ pair, rppd │ │ sink, Cc, │
    │          │  │ strap, rppd strings │  │ mirror     │ │ Rz        │
    └──────────┘  └──────┬──────────────┘  └────────────┘ └───────────┘
                         │ taps tn0..31, tp0..31, drains dn, dp
                  ┌──────┴──────────┐
    TS, TM[4:0] ──┤ trim_switches   │
                  │ one-hot decoder │
                  │ 2 x 32 PMOS     │
                  └─────────────────┘
```

Each collector load is a 20 kOhm top resistor followed by a string of 31 rppd segments, 20 um wide, whose values grow geometrically so that every code step moves the offset by the same amount. The segments of a side stand head to head, joined by plates as wide as their heads, so the wiring beside a segment stays under 0.4 % of it. The collector current enters its string at one tap through one PMOS switch, and the second stage senses the far end of the string, so the switch resistance never enters the trimmed ratio. The code is sign-magnitude, c = (1 - 2 TS) TM, from -31 to +31. A positive code loads side N (the half whose base is INN) and lowers the offset, taken as a tester takes it: V(OUT) - V(MID) in a follower whose inputs see 1 kOhm each, MID driving INP and OUT driving INN, so the two bias currents cancel.

Each side of the pair is 48 separate npn13G2, so the kit's area mismatch of each device averages out to an untrimmed offset of about 0.5 mV sigma (datasheet). A clamp on each cascode drain, an hv NMOS whose gate is the top tap of the other string, is off in normal operation and holds the drain 1.2 V below VDD once a large differential input steers the whole tail into one side, so the pair stays out of saturation at 85 C and 3.0 V. The input stage is the drawn core (`layout/input_stage.tcl`, described in `doc/layout.rst`), and every sign-off bench simulates its extracted netlist.

## Results

Every row of the specification is met on the extracted core, and `doc/datasheet.rst` gives the figures with the run that made each one: offset before and after trim, drift, trim span and step, loop gain and margin, start-up, CMRR, noise, supply and bias current, the whole circuit at work in a gain-of-10 stage, the model's agreement, and the trim register with its flow. Every offset is read as a tester reads it, V(OUT) - V(MID) with 1 kOhm at both inputs, and the trim procedure prints the input offset V(INN) - V(INP) beside it. The nominal part at typ reads 26.3 uV at code 0 and trims to code 0. The sign-off run of `make test` ends SIGNOFF PASS for `signoff/input_stage.toml` and for `signoff/intrim.toml`; `signoff/pending` lists the blocks not drawn yet and the register bench's failure at one crossing of the ranges, which is not a sign-off corner.

The first-stage load pole at code +31, from `signoff run signoff/input_stage.toml` (the extracted core alone, with the switch bank, the second stage's input and the bias as fixtures), is 4.41 MHz at slow_cold, 5.03 MHz at typ and 5.77 MHz at fast_hot against the own row's 3 MHz. The wiring in series with each trim segment, measured on the GDS, is at most 0.37 % of the segment at the kit's typical sheet and cut values and 0.48 % at its high-end values, against the own rows' 1 % and 2 %, and the two sides' top-resistor paths lie 0.10 Ohm apart, against 1 Ohm. The core is 202.9 by 169.4 um (34,384 um2), with zero DRC errors in Magic and in the kit's KLayout deck, an LVS match of 194 devices and 72 ports, LU.b met with 7.0 um to the farthest tie, and every matched group on a common centroid within 5 nm, the strings within 0.03 um (`make placement`).

## Waveforms and layout

Both waveform plots are from the extracted core at typ, drawn by `make plots`, which runs the sign-off decks through `CORE=extracted tools/spicerun` and `tools/plot_waves.tcl`.

![Start-up of the follower at typ](doc/plots/startup_typ.png)

In the start-up bench the output runs up to 0.2 V above the input near the end of the supply ramp and stays within 5 mV of the input from 10.4 us on.

![Gain-of-10 stage at typ](doc/plots/function_typ.png)

In the function bench the trim pins step to code -21 from 20 to 25 us and back, and the output settles without ringing after every input step. The VCE of both input-pair halves stays below 0.77 V after the ramp.

![Drawn input stage](doc/plots/input_stage_layout.png)

The drawn core, from `build/layout/input_stage.gds` by `tools/plot_layout.py` (the command is in `doc/layout.rst`): the 8 by 12 common-centroid pair in its ring of replica and dummy devices on the left, the top resistors and the four string columns on the right, and the MOS row below the bus channel.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |
| inp | input | non-inverting input, common mode at VDD/2 |
| inn | input | inverting input |
| out | output | class-A output, 10 kOhm and 10 pF |
| ts | input | trim sign, VDD logic, weak pull-down |
| tm4 to tm0 | input | trim magnitude, VDD logic, weak pull-down |

An open trim pin reads 0, so an untrimmed part runs at code 0. A code change is a trim-time event, after which the amplifier recovers within 20 us.

## Trim register

`rtl/trim_reg.sv` is the host-side register that holds the code of one or more amplifiers (parameter `AMPS`). A code is shifted into a chain and applied to the pins by a load strobe, so the pins never see a partial code. Reset is asynchronous and sets code 0.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | register clock, rising edge |
| rst_n | input | 1 | asynchronous reset, active low; chain and pins go to code 0 |
| sdi | input | 1 | serial data, sign of the highest amplifier first, then tm4 to tm0 |
| shift | input | 1 | moves the chain one bit toward sdo |
| load | input | 1 | applies the whole chain to the pins at one edge |
| capture | input | 1 | copies the applied code into the chain for read-back, and wins over shift |
| sdo | output | 1 | last bit of the chain |
| ts | output | AMPS | sign pin of each amplifier |
| tm | output | 5 AMPS | magnitude pins; tm[5k+4:5k] are tm4 to tm0 of amplifier k |

| Step | Rising edges | shift | load | capture | sdi | Pins |
|---|---|---|---|---|---|---|
| shift in | 6 per amplifier | 1 | 0 | 0 | ts, tm4, tm3, tm2, tm1, tm0 | keep the previous code |
| load | 1 | 0 or 1 | 1 | 0 | | all six change together at this edge |
| read back | 1, then 6 per amplifier | 0, then 1 | 0 | 1, then 0 | next code or 0 | unchanged; sdo holds each bit before its shifting edge |
| reset | none | | | | | code 0 as soon as rst_n is low |

The benches run the clock at 10 MHz and change inputs half a period before each rising edge. The flow (`flow/`, the kit's stock OpenROAD flow through `benches/flow.tcl`) closes the register at a 20 ns clock with 4 ns input and output delays and a 5 % derate, at the slow and the fast Liberty corner. The register's outputs are core-voltage logic, so the host's level shifters drive the VDD-level trim pins.

## Building and testing

`make`, the first command on a fresh clone, checks that the generated netlists match their generator, draws and extracts the core, compiles the model and runs the function bench at typ; it ends with the bench's figures (`function typ: error_uv=..., settle_us=..., vce_max_v=...`), its three rows and a last line that says the run is not a sign-off. `make test` runs, in order: the generator check, `make model` (OpenVAF), `make logic` (the register for the d_cosim benches, Icarus), the tcltest suites, `make layout` (the Magic script, then Magic's own DRC, which fails on any error), `make extract` (Magic's netlist of the core through `signoff extract`, with the schematic's `selft=0` added to every npn13G2, the dummy devices, whose terminals all lie on vss, left out, and the load wiring that `tools/rules/measure_wiring.py` measures on the GDS put in series with the rppd, by `tools/core_netlist.tcl`), `make rules` (the rule script, the placement measure and the kit's antenna deck), `signoff run signoff/input_stage.toml` (the core's DRC, LVS, extraction, its load-pole and wiring rows on the core alone and the three layout faults) and `signoff run signoff/intrim.toml` (every row of the amplifier on the extracted core, the model, the register and its flow, and the circuit, model and logic faults). `.ci/run` installs what CI needs and runs `make test` with an empty home folder.

| Run | Wall time | CPU time (user + sys) |
|---|---|---|
| CI run 1, version 4cf0d1b, 8 cores shared with other simulations | 47.7 min | 174.9 min |
| CI run 2, version 032b310, 8 cores | 40.8 min | 181.2 min |
| CI run 3, version d9fed7b, 8 cores shared with other simulations | 28.7 min | 110.7 min |
| CI run 4, version 9e74046, 8 cores | 19.5 min | 82.7 min |
| CI run 5, version 66ebeb4, 8 cores | 19.5 min | 83.3 min |
| CI run 6, version 213356e, 8 cores shared with one other simulation | 27.0 min | 132.4 min |
| CI run 7, version d5bd034, 8 cores | 18.5 min | 108.7 min |
| CI run 8, version 44e29eb, 8 cores shared with one review job | 27.7 min | 148.2 min |
| CI run 9, version be2344b, 8 cores | 28.4 min | 163.4 min |
| CI run 10, version ad46e9a, 8 cores | 31.6 min | 177.9 min |

The budget is 90 CPU minutes. Runs 1 and 2 spent most of their time in operating points by source stepping, which the dummy devices of the extracted core forced on every point (design notes); run 3 leaves them out of the simulated netlist and adds the fourth corner. Run 4 adds the model, the register and its flow, and takes the bias current by a DC sweep, which brings the whole run within the budget. Runs 4 and 5 end SIGNOFF PASS for `signoff/intrim.toml` and SIGNOFF OPEN for `signoff/input_stage.toml` on its one pending row. Run 5 adds the datasheet and gives the same figures to the last printed digit. Run 6, on the redrawn core, reads every offset as a tester does, verifies every trimmed part with both load returns and runs the loop at codes +31 and -31 from supply ramps; it ends SIGNOFF PASS for both configurations but takes 132.4 CPU minutes, 57 of them in the trim bench. Run 7 moves the function bench to the klu solver and gives the same figures in 108.7 CPU minutes, still over the budget, 53 of them in the trim bench. Run 8, on the strings redrawn head to head and with the load wiring in the simulated core, ends SIGNOFF FAIL, because the loop bench's ramp stalled at the pin switch at slow_cold and at fast_hot_slow_passives. Run 9 takes the loop's ramps at trtol=1 and ends SIGNOFF PASS for both configurations in 163.4 CPU minutes, 77 of them in the trim bench and 23 in the loop bench. On the machine of run 9 one verify run of the trim bench (sample 19) takes 65 s with the redrawn core and 73 s with the core of run 7, so the redraw does not slow the trim bench. Run 10 changes only the layout script's form (the same GDS) and how the wiring bench names its netlist; it gives the same figures and ends SIGNOFF PASS for both configurations in 177.9 CPU minutes. The design notes (section CI time) give the breakdown and the attempts to cut it, and `signoff/pending` lists the budget as unmet.

`make rules` measures two of the kit's rules on `build/layout/input_stage.gds` with `tools/rules/measure_rules.py`, which runs under `$PYTHON_EXE` with KLayout's `klayout.db` module. It is written in Python rather than Magic Tcl because Magic reads a GDS through its tech file, which folds Activ, pSD and NWell into its own device types and splits each metal among contact types, and its Tcl gives no access to geometry beyond its own DRC. LU.b (SG13G2 Layout Rules, section Additional Rules for Substrate and NWell Ties) is measured as the largest distance from any point of N+ Activ outside a well to a contacted substrate tie. N+ Activ is Activ (1/0) not under pSD (14/0) or nSD:block (7/21) and outside NWell (31/0) and PWell:block (46/21), as in the kit's KLayout deck, and a tie is Activ under pSD outside those wells with a Cont (6/0) inside it. For the spacing rules the part of a line wider than the rule's width is found by shrinking and regrowing the metal by half that width, and each of its edges is paired with the facing metal edges within twice the rule's space.

| Rule | Layer | Line wider than | Parallel run over | Least space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.30 um | 1.0 um | 0.22 um |
| M1.f | Metal1 | 10.0 um | 10.0 um | 0.60 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um | 1.0 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | 10.0 um | 10.0 um | 0.60 um |
| TM2.bR | TopMetal2 outside IND (27/0) | 5.0 um | 50.0 um | 5.00 um |

TM2.bR is a recommended rule in the kit, but the script always judges it. The script prints every rule's worst case with its place, and exits with 1 on a violation and with 2 when a rule cannot be measured (a missing or unreadable file, a layout without Activ or without any metal). On the core, LU.b is met with the farthest N+ area 7.0 um from a tie, and no wide-metal case arises.

`make rules` also runs `tools/rules/measure_placement.py`, which finds every matched group of the core on the GDS by its labelled nets and fails where the two sides of a group miss a common centroid by 5 nm or more, where a ring dummy has a terminal off vss, or where a segment of one string does not stand beside its partner of the other (`doc/layout.rst`, section Placement measure), and `tools/rules/run_antenna.py`, which runs the kit's KLayout antenna deck on one thread and fails on any violation. The kit's density deck is not run on the core, whose rules bound the coverage of a filled chip and its 800 by 800 um windows, not of an unfilled block. The wiring of the collector loads is measured on the same GDS by `tools/rules/measure_wiring.py` with KLayout's resistance extraction (`doc/layout.rst`, section Wiring of the load path). `make extract` runs it to put the wiring into the simulated core, and `signoff/input_stage.toml` runs it for its three rows, which also require that the simulated netlist carries every branch measured.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice (with its Icarus shim for `d_cosim`), OpenVAF, Icarus Verilog, Yosys, OpenROAD with the flow under `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module, ImageMagick for the plots, tclsh with tcllib, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Path | Contents |
|---|---|
| `spice/` | the five leaf cells and the top cell `intrim.sp` |
| `tools/gen_trim.tcl` | generator of the pair, the strings, the switches and the decoder, whose output is committed in `spice/` |
| `layout/` | the Magic script of the drawn core and its DRC script |
| `tools/core_netlist.tcl` | writes the simulated netlist of the extracted core: `selft=0` on every npn13G2, devices on one net left out |
| `tools/rules/` | the own measurement of LU.b and the wide-metal spacing rules, the placement measure of the matched groups, the wiring measure of the load path and the run of the kit's antenna deck |
| `tools/gen_nodeset.tcl`, `tools/gen_ramp_start.tcl` | the node guesses of the closed-loop decks at the three corners, and the includes that take them again from a supply ramp (`benches/ramp_start.spice`) or from a temperature sweep (`benches/temperature_start.spice`); their output is committed in `benches/` |
| `model/intrim.va` | the Verilog-A model of the amplifier, compiled by `make model`; `benches/model.tcl` takes its parameters from block simulations and compares it with the transistors, and `make yield` trims 1000 model parts with `tools/yield.tcl` |
| `rtl/`, `tb/`, `flow/` | the trim register, its Icarus benches and reference model, and its OpenROAD flow setup; `benches/logic.tcl`, `benches/flow.tcl` and `benches/register.sp` run them in the sign-off |
| `benches/` | sign-off benches; `benches/blocks/` holds block benches, and `tools/spicerun` runs either kind by hand at one corner (`CORE=extracted` for the extracted core) |
| `tools/plot_waves.tcl`, `tools/plot_datasheet.tcl`, `tools/plot_layout.py`, `tcl/plot/` | draw the plots of `doc/plots/` (`make plots`, `make datasheet-plots`) |
| `tcl/trim/` | the production trim procedure |
| `tests/` | tcltest suites, their inputs in `tests/cases/`, the planted faults in `tests/faults/`, and the cases that fail and stay in, with their reasons, in `tests/misses` |
| `doc/` | design review, design notes and the layout of the core |
