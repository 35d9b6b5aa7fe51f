Design notes
============

Each entry is a failure met while the design was built, with its cause and
the fix that stands in the sources now.

Closed-loop operating point
---------------------------

The follower's operating point from a cold start did not converge with the
default gmin stepping, which did not reach a solution of the loop at any of
its steps. Source stepping converges at 27 C, so the first benches set
``option gminsteps=0 noopiter``. The trim procedure rejects a point that
ngspice reached only through its transient fallback.

Operating point at -40 C and in mismatch samples
------------------------------------------------

Source stepping of the whole amplifier failed at slow_cold and at fast_hot,
and in 8 of the 40 mismatch samples of the cmrr bench at typ. ngspice then
falls back to a transient operating point, which also failed, after 5 to more
than 20 minutes a run. At -40 C the trim_switches block alone fails source
stepping at tt as well as at ss, while the whole amplifier converges at ss,
3.0 V and 27 C, so the cause lies in the hv MOS of the decoder in the cold
and not in the process corner.

The loop, noise and cmrr benches now include ``benches/nodeset.spice``, a
guess for every net of the amplifier, and try Newton from it before source
stepping. ``tools/gen_nodeset.tcl`` reaches each corner's operating point at
27 C, where source stepping works, carries it to the corner's temperature by
a temperature sweep, and fits each net as a parabola in vdd through the three
corners, whose supplies differ. Nets that move between codes 0 and +31 (the
decoder and the taps) take their guess from the parameter ``trimcode``, which
the loop bench sets with ``alterparam`` for its code +31 settings. With the
guesses every setting of the loop bench converges at all three corners, and
all 40 cmrr samples converge at typ. The transient benches (startup,
function, supply, bias) need none of this, because they start from the
supply ramp at the corner's own temperature.

Transient time step at the pin edges
------------------------------------

The function bench stopped with "timestep too small" when the trim pins
switched, in the sg13_hv models of the decoder. Gear integration with
``reltol=1e-4`` in every transient bench lets the runs through, and the
project's sign-off configuration sets ``method=gear`` for every simulation.

With ff transistors, wcs passives, 85 C and 3.0 V the same edge stopped the
run again, 38 ns into the rising edge, each time blamed on a different
npn13G2 (one of the reference bank, one of the input pair). Trapezoidal
integration, maxord 2 and looser abstol and vntol all stopped at the same
instant. A stricter truncation-error control, ``trtol=1`` in place of the
default 7, takes smaller steps through the edge and lets the run finish, so
the sign-off configuration and ``tools/spicerun`` set
``method=gear trtol=1`` for every simulation.

Input pair saturation at 85 C and 3.0 V
---------------------------------------

With ff transistors, wcs passives, 85 C and 3.0 V the conducting half of the
pair fell to a VCE of 7 mV once a differential input of 0.1 V or more
steered the whole tail current to it, in the input_stage block bench and in
the whole amplifier alike (6.7 mV in ``benches/steer.sp`` before the mend).
The load drop is PTAT and doubles to about 1.2 V, which leaves the selected
tap near 1.83 V. The tap switch is an hv PMOS with its body at VDD, so with
its source that low its threshold rises and it dropped 0.84 V at 60 uA. The
cascode drain fell to 0.99 V, below the collector voltage that the bootstrap
sets, and first the cascode and then the pair left saturation.

Each cascode drain now has a clamp, an hv NMOS from VDD (``xmclampn``,
``xmclampp``) whose gate is the top tap of the other string. At balance that
tap sits one load drop below VDD, so the clamp's gate-source voltage is only
the switch and segment drop of its own side, about 0.2 V, and the clamp is
off. Once the tail is steered into one side, the other side's top tap rises
to VDD and the clamp holds the cascode drain 1.2 V below VDD, which keeps
the cascode saturated. The other side's clamp stays off, so the steered
first stage keeps the sign of its output.

The row ``steer_vce`` holds the least VCE of the pair, fully steered by 0.1
and 0.5 V each way at codes +31 and -31, to 0.3 V at 3.0 V and at -40 and
85 C at every corner. It is met with at least 0.43 V (slow_cold at 85 C)
and 0.48 V at the crossing of ff transistors and wcs passives.

Operating point of the open-loop amplifier
------------------------------------------

The first steering bench took DC sweeps of the differential input, each
from a fresh operating point. With the clamps in, the sweep that steered the
tail into side N at code +31 failed gmin stepping, source stepping and the
transient fallback at ff, wcs, 85 C and 3.0 V. The bench now starts from the
supply ramp and steps the input through its eight levels in one transient,
as the other top-level benches do.

At -40 C that transient took about 5 minutes, 144 s of it in factoring the
whole amplifier's matrix with the sparse solver. The bench sets
``.options klu`` and a 100 ns largest step, which brings it to about 26 s
with the same figures to four digits.

Offset spread of the input pair
-------------------------------

With 16 separate npn13G2 a side the untrimmed offset's sigma was about
1.06 mV over two draws of 40 samples, so the trim span (3.56 mV each way)
covered only 3.4 sigma. The pair is now 48 separate instances a side, which
the core draws as an 8 by 12 common-centroid array, and the bootstrap
replica is 20 separate instances that take the 10 uA bootstrap current at
the pair's density (0.50 against 0.52 uA a device at 27 C).
``tools/gen_trim.tcl`` types both between their markers. Over seeds 1 to 40
at typ (the follower at code 0, one operating point each) the offset before
trim has a sigma of 591 uV and runs from -1538 to 1186 uV.

Wire loads inside the core
--------------------------

The estimated wire loads inside ``input_stage`` (tail, collectors, cascode
gate, inputs and bias lines, 95 fF in all) were removed, because the drawn
core's extraction brings its own wiring capacitance. The top cell keeps the
loads between the blocks. The least phase margin moved from 71.05 to
71.07 deg at typ, 74.42 to 74.44 deg at slow_cold and 66.47 to 66.50 deg at
fast_hot, and the least VCE of the steering bench from 0.4538 to 0.4540 V at
typ and not in the fourth digit at slow_cold and fast_hot.

Bleed flicker noise
-------------------

In the first input noise figure at typ the cascode bleed sinks gave
7.3 nV/rtHz of their own, because they were short hv NMOS devices whose
flicker noise goes straight into the collectors. The bleeds were made 4 um by
20 um, which brings their share to about 0.7 nV/rtHz and the input noise at 1 kHz to
7.35 nV/rtHz (``signoff sim signoff/intrim.toml noise --corner typ``,
schematic).

Trim segment width
------------------

The first strings used segments 14 um wide. Their contact resistance (35 Ohm um
at each end, with its own temperature coefficient) is a larger part of a
narrow segment and moves the step ratio with the resistor corner and with
temperature. The segments are now 20 um wide (``segment_width`` in
``tools/gen_trim.tcl``), which keeps the contacts under 4 % of a segment.

Noise of a lone rppd
--------------------

Before the noise figure was trusted, a lone rppd (w = 2 um, l = 20 um,
2.619 kOhm) was run in ``.noise`` at 27 C
(``tools/spicerun benches/blocks/rppd_noise_tb.sp typ``). It gives
6.5895 nV/rtHz against 6.5895 nV/rtHz for 4kTR of its own resistance, so the
kit's resistor noise is sound in the sparse solver.

Concurrent sign-off runs
------------------------

Two ``signoff sim`` runs of the same bench in one output folder stop on the
folder's lock. Runs that go side by side each get their own ``--out`` folder.

Load pole of the drawn core
---------------------------

With the extracted core the first-stage load pole at code +31 fell from
6.0 MHz on the schematic to 3.9 MHz at typ (``benches/load_pole.sp``). Every
tap of a string carries about 11 fF of wiring and string capacitance, and at
the low resistance of the segments all 32 taps of a side load the sense node
together, about 0.4 pF on top of the second stage's gates. The phase margin
at code +31 fell to 56.6 deg at typ and 51.9 deg at fast_hot, under the
specification's 55 deg. Rz was 1.46 kOhm, which put the left-half-plane zero
near 6 MHz. It is now 3.0 kOhm (``xrz``, w = 2 um, l = 23 um), which puts the
zero near 2.4 MHz, under the load pole, and the least margin of the loop
bench on the extracted core is 75.4 deg at typ, 80.1 deg at slow_cold and
70.1 deg at fast_hot. A value of 2.3 kOhm left 63.1 deg at fast_hot.

Self-heating in the extracted core
----------------------------------

Magic's netlist gives every npn13G2 the kit's default ``selft=1``, where the
schematic has ``selft=0``. The first run of the pole bench on it failed its
operating point after 6 minutes, source stepping and the transient fallback
included, because the thermal nodes of the 24 dummy devices, at zero
current, and of the pair stall the solver. ``make extract`` now writes
``build/layout/input_stage.extracted.spice`` from Magic's netlist with
``selft=0`` on every npn13G2 (``tools/core_netlist.tcl``), and both sign-off
configurations simulate that file. Every device of the core dissipates under
2 uW.

Trim bench run time
-------------------

The trim bench took about 2.6 CPU minutes a sample, most of it in 63
operating points, each from a cold start by source stepping, and in the
drift sweeps in 1 C steps. A DC sweep over the code, with the pins decoded
from the swept source, needed source stepping or the transient fallback at
almost every code, because a code change flips whole groups of decoder
gates, and it took longer than the operating points. A step from the 27 C
solution straight to -40 C failed source stepping and the transient
fallback in one sample.

The production procedure now searches the code: it measures codes 0, +1 and
-1, takes the code that the first steps predict, and walks until the best
code has both neighbours measured, 4 to 6 operating points in all. The whole
table of 63 codes is measured only for the nominal part of each corner, for
the span and the largest step, and its own pick must agree with the search.
The drift sweeps run in 5 C steps from a fresh point at 25 C, which pass
through every drift temperature, with a fresh point at 27 C for the
residual. A sample now takes about 35 s.

CMRR of a sample that barely moves
----------------------------------

The cmrr bench passed its offsets through strings, which keep about six
digits, so a sample whose offset moved by less than a few nanovolts read a
move of exactly zero and the bench stopped on a division by zero. The three
offsets now come from one DC sweep of the common mode and stay in one
vector. Operating points of the same circuit reached by different solver
paths agree to about 0.1 uV, so a smaller move prints the 120 dB that this
resolution bounds.

Time step of the transient benches
----------------------------------

The transient benches ran with a 20 ns print step, which is also ngspice's
largest internal step, so the function bench took 10.3 CPU minutes at
slow_cold and the startup and bias benches 8.1 and 5.6 minutes. A 100 ns
step keeps the 100 ns edges, which are breakpoints, and moves the figures by
at most 16 ns of settling time and 0.3 mV of the largest VCE, at about half
the CPU time or less.

Layout of the core
------------------

The first placements of ``layout/input_stage.tcl`` met these faults:

- Supply stubs of the resistor block and of the MOS row shared one channel,
  and a vdd stub met a vss stub. The MOS supplies now drop to rails of their
  own below the row, and the script stops if two Metal4 stubs meet.
- Via pads of 0.36 um broke the minimum area of Metal2 and Metal3
  (0.13 against 0.144 um2). The pads are 0.4 um.
- Magic writes no EXTBlock on rppd. The script places a marker on every
  resistor, 0.02 um larger than the resistor on each side, because markers
  of the resistor's own size failed Rppd.d.
- The Metal1 short across a dummy npn13G2 left a 0.15 um notch beside the
  collector stub (M1.b). The short now covers the stub's width.
- The kit's npn13G2 cell encloses its collector and base contact bars by
  only 0.04 um (CntB.h1 in Magic), and its substrate ring has no contacts
  (LU.d). Metal1 is widened over both bars, and every ring gets contacts
  bridged in Metal1 to the substrate ring around the array.
- Mirroring the right half of the MOS row reversed the finger order and
  shrank the single-finger straps below their minimum. The straps run from
  the smallest to the largest finger position.
- With a fixed track order, cn and cp extracted at 237 and 279 fF, and inn
  and inp at 262 and 194 fF. The two sides now swap tracks from channel to
  channel, which brings them to 261 and 254 fF, and 274 and 273 fF.

Operating points of the extracted core
--------------------------------------

With the extracted core, 2 of the 40 cmrr samples at typ failed their
operating point, source stepping and the transient fallback included, a third
converged to a saturated state in which the offset followed the whole
0.1 V of common mode, and a sample that converged took about 50 s where the
schematic took 2 s. The bench
servo had a gain of 1e4 from the output to inn, which made the loop gain of
the whole bench about 1e9. The servo now has a gain of 1, so the bench is a
follower about VDD/2 whose output stays within one offset of VDD/2 at every
common mode, and finite gain still does not pose as CMRR. The three samples
converge to the right state (104.8, 114.5 and 108.8 dB), and the CMRR of a sample moves by less than the bench's
resolution (108.3 against 109.4 dB in sample 5).

The trim bench's nominal run at slow_cold, which measures the whole table of
63 codes on the extracted core, did not finish in the bench's 20 minutes on a
loaded machine. Its time limit is 40 minutes.

Drift sweep at slow_cold
------------------------

The trim bench's drift sweeps start from a fresh operating point at 25 C.
With ss models on the extracted core that point failed source stepping and
the transient fallback, while the fresh point at 27 C of the same run
converged, so the nominal trim run at slow_cold gave no span and step. The
cause was the dummy devices of the core (next note). Without them the
nominal run at slow_cold passes with the same sweeps, with a span of
3.553 mV and a largest step of 114.9 uV, in 208 CPU seconds.

Dummy devices in the simulated core
-----------------------------------

Every operating point of the amplifier on the extracted core needed source
stepping, about 600 Newton iterations at 46 ms each, even from a node set
equal to the solution, while the schematic core converged in 9 iterations
from the same node set. The extracted core holds 24 dummy npn13G2 with all
four terminals on vss. ngspice's VBIC model never converges an npn13G2 that
is off by plain Newton iteration: a single device with its base at 0.1 V or
less stops the operating point of an otherwise trivial deck, and only gmin
or source stepping reaches it. ``make extract`` now leaves every device whose
terminals all lie on one net out of the simulated netlist
(``tools/core_netlist.tcl``), as LVS does, which drops the 24 dummy npn13G2
and 12 dummy rppd. Such a device carries no current and no charge, and the
figures of every deck bench at typ agree with the previous netlist to the
sixth digit. A cmrr sample converges in 57 iterations and takes 3 s
instead of 39 s, the loop bench 15 s instead of 286 s, and a trim sample
35 s instead of 70 s.

A fully steered pair holds one half off as well, so the steer bench still
needs source stepping. The op of the bias bench at -40 C with typical models
fails even without the dummies (source stepping and the transient fallback,
14 minutes), so the bias and supply benches keep their transient after the
supply ramp.

Run time of the bias, supply and startup benches
------------------------------------------------

With every row on the extracted core at four corners, a whole CI run took
110.7 CPU minutes against the budget of 90. The bias bench spent about
5 minutes a corner in a 100 us transient at -40 C. It now reaches the run
temperature by a DC sweep in 5 C steps from a fresh point at 25 C, and
prints a figure only if the sweep ended at the run temperature and the
follower holds its input, which a reference stuck at zero current would
not. The figures agree with the transient's within 0.1 % (17.104 against
17.107 nA at typ, 26.697 against 26.703 nA at slow_cold) at about 5 s a
corner. The startup and supply benches keep their transient, with the
largest internal step raised to 1 us after the 100 ns edges, which halves
their time and moves the settling time by under 1 ns.

The verify run of the trim bench sweeps up to 85 C in steps of about 30 C.
Sweeps that started from a fresh point at 35 C to reach -40 C in 25 C steps
failed the operating point at 35 C in one of three samples, so the sweep
down keeps its 5 C steps from 25 C.

``make rules`` took 7 CPU minutes, all of it in LU.b, whose search grew the
ties by a 360-sided polygon about 20 times. A 64-sided polygon, which lies
between its inscribed and its circumscribed circle, now brackets the
distance, and the 360-sided one refines it only on the N+ Activ left
uncovered at the bracket's low end and the ties within reach of it. The
result is the same (8.600 um at the same place) in 17 s.

Noise shares on the extracted core
----------------------------------

The noise bench's post step sorts device noise into groups by the
schematic's instance names. The extracted core numbers its devices, so
every core device fell into the last core group, and the pair, loads and
cascodes printed zero. Devices of the extracted core now form one group of
their own, and a group without devices is not printed.

Verilog-A model and its bench
-----------------------------

- A block sweep that started from a fresh operating point at 85 C failed
  source stepping and fell back to a transient. Both temperature sweeps of
  the model bench start from a fresh point at 27 C.
- In one of 40 mismatch seeds the later-stage block settled with out2 at
  vss and the output stage off. Node guesses on out, the feedback node and
  out2 hold it in the right state.
- With equal base currents on both sides the model was off by up to 2.8 uV
  at the ends of the code range, because the base current of INN through
  its 1 kOhm follows the collector current split. The model shares the base
  current in the load ratio, and the largest error is 0.74 uV.
- Driven at a fixed sense level, the later-stage block left the model 3.9 uV
  off at -40 C. The second stage's offset follows its input common mode,
  which moves about 120 mV over temperature with the PTAT drop on RT, so the
  block's sense level follows the level that the input-stage block measures.
- Values set with ``let`` after an ``op`` are not seen from a later ``ac``
  plot, so the op records are printed before the AC.
- OpenVAF has no array parameters, so each side's load ratio is a law with
  two parameters (the segment ratio d and a slope factor) rather than a
  table; its largest departure from the block's taps is 0.26 uV at typ.
- A bleed at twice its current moves the pair's offset at code 0 to about
  -1.09 mV, while ``model_error`` stays near 1.4 uV because the model takes
  its parameters from the same circuit. The planted fault ``bleed_twice`` is
  caught by the row ``pair_offset`` on the model bench's block figure.

Trim register and its flow
--------------------------

- The first register gave load priority over shift while the reference
  model treated them as independent enables, and the directed case of a
  load during a shift failed. Load and shift are independent, and capture
  alone wins over shift, in the register and the model alike.
- With d_cosim's default output delay of 1 ns, outputs that Icarus
  produced between two ngspice time points made ngspice cut its step back
  to a time that Icarus had already passed ("time reversal" in the Icarus
  shim). The d_cosim delay is now longer than the largest time step (30 ns
  over 20 ns in the logic bench, 150 ns over 100 ns in the register bench).
- A 55 um core was too narrow for the platform's TopMetal2 power straps
  (PDN-0185). The core is 75 um square in a 110 um die.
- The register bench first divided the offset move by a fixed 116 uV, which
  read 3.80 steps at -40 C and 5.98 at 85 C for code +5, because a step is
  VT ln(1 + d). It now divides by the step at the run's own temperature.
- This OpenROAD has no ``sta::worst_slack_corner``, so the report uses
  ``sta::worst_slack -corner NAME``. ``before`` and ``edge`` are
  SystemVerilog keywords, which Icarus rejects as names.

Datasheet plots
---------------

- Tcl's ``expr`` divides two integers as integers, so on the code and
  temperature axes every point was first drawn at the left edge. The axis
  scaling converts to double first.
- ImageMagick 7's ``-strip`` also drops the PNG comment, so the plots
  carried no note of their generator. The writer now keeps the comment
  chunk alone.
- In ``wrdata loop_$setting.txt`` ngspice reads the variable name as
  ``setting.txt``. The name is written ``{$setting}``.

Offset reading
--------------

Every offset bench read V(OUT) - V(INP) in the follower. Both inputs had
1 kOhm, but the reading against INP carried the bias current of INN through
the feedback resistor, 38.5 uV at typ and 27 C. The nominal part read
64.9 uV against an input offset of 26.4 uV, so the procedure picked code +1
and left the part near -88 uV at its inputs. The benches now read V(OUT) -
V(MID), where MID drives INP through the same 1 kOhm, so the two bias
currents cancel as they do on a tester, and the verify run prints V(INN) -
V(INP) beside it. Their difference is the offset current through 1 kOhm
(0.04 uV on the nominal part, 1.3 uV at worst over 40 samples), and the
nominal part stays at code 0.

Redrawn core
------------

- Vias on the rppd contact bars were centred on a 2.5 nm half grid and
  rounded to 0.195 um cuts. Magic's DRC passed, but Magic wrote no cut for
  them into the GDS, so LVS on the GDS found 12 segment ends open. Every via
  centre is now snapped to the 5 nm grid before it is drawn.
- The first draft put the tail halves in a row of their own, and the
  placement measure found their 12 fingers 27 um below the cascodes' centre.
  The tail is now two rows placed point-symmetric about the cascode row.
- In the first draft dp carried 5.6 fF more than dn, because its track ran
  beside vdd. dn now runs above the cascode row and dp below it (20.5 and
  20.0 fF extracted).

Wiring of the trim strings
--------------------------

The first drawn strings joined consecutive segments of a side through a single
Via2 cut on each head and a 0.36 um Metal3 line, because the interleaved order
n0, p0, n1 put the other side's segment between them. The extraction carries
capacitance only, so every bench passed, but the links lay in series with the
segments. Measured on the GDS (``tools/rules/measure_wiring.py``) the wiring
beside a segment was 23.0 to 23.2 Ohm inside a column and 51.0 to 54.0 Ohm at a
column turn, up to 60.5 % of a segment, and side N's top path was 11.0 Ohm
above side P's. With these values in the extracted netlist the trim bench at
typ read a largest step of 181.1 uV and a span of 4.50 mV
(``signoff sim signoff/intrim.toml trim --corner typ --samples 0``).

- The segments of a side now stand head to head in columns n, p, p, n, joined
  by plates as wide as the heads, and the turns, the feeds to t0 and the top
  halves' joins are straps with cut arrays. The wiring beside a segment is at
  most 0.37 % (0.48 % at high-end values), the top paths lie 0.10 Ohm apart,
  and the same trim run reads 115.4 uV and 3.558 mV.
- The first redraw left the sense ends tn31 and tp31 on 2 x 2 Via2 pads, which
  put 2.4 Ohm (2.5 %) into the last step, because at code 31 the current leaves
  through the port that the second stage senses. They are plates with cut
  arrays, 0.24 Ohm.
- The strap proc painted every metal from Metal1 up to its top layer, so side
  N's join, drawn as three straps of rising height, carried Metal1 into the
  pair array's substrate ring and shorted tn_mid to tail and vss. The join now
  paints each metal to its own height.
- Via areas that overlapped in an L failed Magic's Via1 width and spacing
  rules at the inner corner. Every via area is a rectangle of its own, 0.22 um
  from the next.
- A command bench of kind analog must read the simulated netlist, so the
  wiring bench checks that ``$SIGNOFF_NETLIST`` carries every branch it
  measures, which also catches a netlist built without the wiring.

Loop ramp after the strings were redrawn
----------------------------------------

With the redrawn core and its wiring, the loop bench's ramp to code -31 stalled
at the pin switch at slow_cold and at ff, wcs, 85 C and 3.0 V (timestep too
small 25.38 us in, on the reference's xq1). The repeat at trtol=1 finished and
gave every figure, but the abort of the first ramp stays in the log, and the
sign-off voided both runs. The core without its wiring resistors stalled as
well, 1.64 us into the supply ramp at slow_cold, so the stall follows the time
steps rather than the wiring. A largest step of 100 ns (stalled 25.42 us in),
pin edges of 2 us or a sign edge 2 us ahead of the magnitude (both 1.64 us
in), reltol=1e-3 (25.45 us) and a switch to trtol=1 at 20 us (20.1 us in) all
stalled at slow_cold. The ramp now takes trtol=1 first and trtol=7 on a
repeat. The ramp at code 0 that gives the other settings their guesses
(``benches/ramp_start.spice``) then stalled 1.5 us in on the input pair at ss,
wcs, -40 C and 3.6 V with trtol=7, and takes trtol=1 as well. With both, the
loop bench runs through without a repeat at the four corners and the six
crossings (``signoff sim signoff/intrim.toml loop --corner CORNER --at ...``).

Operating points at the crossings of the ranges
-----------------------------------------------

At ss transistors with wcs passives, -40 C and 3.6 V, source stepping of the
follower failed in the loop, cmrr, noise and register benches, and the
transient fallback then stopped on a time step too small after up to 16
minutes a run. The node guesses of ``benches/nodeset.spice`` are parabolas in
vdd through the three corners, so at 3.6 V and -40 C they hold the fast_hot
values. The startup and function benches passed at the same point, because
they start from the supply ramp.

- The loop bench takes every code's operating point from the state at the
  end of a 10 us supply ramp (``benches/ramp_start.spice``): a transient from
  zero, then every net's last value as its node guess through ``alterparam``
  and ``reset``. With the trtol of 1 that the sign-off configuration gives
  every bench, ramps stalled a microsecond or two in on the reference's
  npn13G2 or on the input pair at fast_hot and at the crossing, so the ramp
  takes the startup bench's reltol=1e-4 and trtol=7. Guesses from code 0 did
  not converge at code +31, because the decoder's nets flip with the code. A
  ramp at code +31 or -31 from the start stalled at fast_hot (and with other
  tolerances at the crossing), a DC sweep of the pins failed its first point
  at the crossing, and so did a transient from the operating point at code 0.
  Codes +31 and -31 now take their guesses from a ramp that starts at code 0
  and moves the pins to the code in 1 us from 25 us, which converged at the
  four corners and the crossing; with 100 ns edges it stalled at slow_cold.
- ``reset`` drops every option set in the control section, so each deck sets
  ``gminsteps=0`` again after it.
- The ramp to code +31 stalled at the pin switch, 25.4 us in, on a time step
  too small at five of the six crossings of the ranges that are not
  sign-off corners: ss with wcs passives at 85 C with either supply, ff with
  bcs passives at 3.0 V at either temperature, and ff with bcs passives at
  -40 C and 3.6 V. A 10 us pin edge stalled as
  well, 28.8 us in. A ramp that ends short of its stop time is now run once
  more with trtol=1 (and reltol=1e-4 given again after ``reset``), which
  finishes at all five. At the sign-off corners the first ramp finishes, so
  the repeat never runs there and their figures are unchanged.
- ngspice's transient fallback with a supply ramp (``optran`` with a ramp
  time) gave NaN at typ with a 100 ns step and took over 10 minutes with
  10 ns. The fallback is now deselected in the decks that take guesses, so a
  failed operating point fails the run instead of passing as a transient one.
- The cmrr and noise benches, whose 40 samples at typ must stay cheap, carry
  the operating point at 27 C to their temperature by a sweep in 5 C steps
  and take their guesses from its last point
  (``benches/temperature_start.spice``), as the bias bench and the trim
  bench's drift sweep already did. At 27 C nothing changes.
- With these guesses the cmrr bench still failed at ff, -40 C and 3.0 V and
  at ss, -40 C and 3.6 V, with a singular matrix at two nets of the redrawn
  core: the midpoints of the top resistors, which the redraw split in halves
  and which the schematic did not have, so no guess reached them and Newton
  started them at 0 V between two nets near vdd. The schematic now has the
  halves too, the layout labels their midpoints tn_mid and tp_mid, and the
  node guesses hold them.
- The register bench can take neither start, because its d_cosim device
  gives no outputs once the circuit is reloaded ("mismatched XSPICE/co-simulator
  output counts: 6/0"). A third attempt, 50 fixed source steps in place of
  the adaptive ones
  (``signoff sim signoff/intrim.toml register --corner slow_cold --at vdd=3.6``
  with the deck's option line changed by hand), failed as well, with the
  transient fallback on a time step too small. Its rows hold at typ alone,
  and its failure at ss, -40 C and 3.6 V is listed.
- The startup bench stalled 1.5 us into the ramp on the input pair at ss,
  -40 C and 3.6 V on the redrawn core, with the trtol of 1 that every bench
  takes from the sign-off configuration. It passed there with trtol=7,
  chgtol=1e-16 or reltol=1e-5, and keeps the default trtol of 7, the cheapest
  of the three (404 time points against about 1,200). The function bench
  takes trtol=7 as well: its figures at the four corners agree with trtol=1
  to the printed digit (settling within 5 ns) in a quarter fewer time points.
- The input stage's own pole bench settled at slow_cold with the pair off and
  both strings at vdd, where the sense nodes are level as well, because its
  servo could drive inn anywhere. The servo now moves inn by 10 mV at most.

Trim search on the redrawn core
-------------------------------

Sample 7 of the sign-off draw failed source stepping at code -3 of its second
search run, and the bench rejected the point that the transient fallback
gave (117.4 uV, one step from its neighbour). The part is sound, and the
draw of the redrawn core differs from the old one's, because every unit
device takes its own mismatch draw. Starting the run from the node values at
the end of the part's previous run made Newton fail at every other code and
took four times as long, and spice3 source stepping in 100 steps converged
there but failed code +1 of the first run. Gmin stepping ahead of source
stepping converged the point, but in the next sign-off run the repeated
verify run of the same sample stopped ngspice during source stepping after
gmin stepping had failed, and in a later hand run a repeated run spent more
than 25 minutes in the transient fallback.

- The verify run's sweeps failed their first point at code -2, where a
  single operating point converged. The first point of a DC sweep gets only
  itl2 iterations a step (50), and a point at 25 C that source stepping
  reported as converged read 18.7 uV where a fresh operating point read
  2.6 uV. With itl2=100 the sweeps converge and agree with fresh operating
  points to 0.05 uV.
- A zero optran step deselects the transient fallback, so a point that fails
  source stepping fails its run in seconds.
- A run whose points cannot all be read is repeated once with 50 fixed
  source steps, which converged code -3 in 12 s. A failure of the repeat
  fails the part.
- The verify run's 27 C point is now the first point of the upward sweep,
  27 to 85 C in 29 C steps, so the drift is read at -40, -15, 27, 56 and
  85 C. This saves one operating point a load, about 3 % of a sample's CPU
  time.

CI time
-------

The whole CI on a clean clone of version 213356e took 132.4 CPU minutes
(7,863 s user and 81 s sys) in 27.0 minutes on 8 cores, against a budget of
90. The sign-off run of ``signoff/intrim.toml`` spent its time, as the sum of
each run's wall time, in the trim bench (3,418 s: 40 samples at typ of about
53 s each, and the nominal part with its table of 63 codes at each of four
corners), the function bench (1,206 s, 648 s of it at slow_cold), the loop
bench (856 s), steer (430 s), model (342 s), startup (316 s) and cmrr
(258 s). A verify run spends most of its 35 s in the first points of its
four sweeps, each an operating point from a cold start by source stepping
(about 370 Newton iterations at about 22 ms, twice as many as a single
operating point), while the 30 further points take under two iterations
each.

- Folding the verify run's 27 C point into the upward sweep saved one
  single operating point a load, about 3 % of a sample.
- Sweeping down from 25 C in 13 C steps (drift at -14 C) lost the cold end
  in three of four samples, where the 5 C steps converge.
- The function bench with a largest time step of 1 us stalled 1.09 us into
  the supply ramp at typ.
- ngspice's KLU solver gave NaN at the first operating point of a trim run.
- Both loads in one nested sweep of the load return and the temperature,
  two cold starts instead of four, took two to five times as long and
  stopped part way in all four samples tried.

The function and startup benches spent five times as long an iteration at
slow_cold as at typ (82 against 17 ms in the startup bench, with the same
1,600 to 1,700 iterations), the same stall in the sparse solver's factoring
at -40 C that the steer bench had met. The function bench now sets
``.options klu``, which brings it from 648 to 48 s at slow_cold and from 129
to 50 s at typ with the same figures to five digits. The startup bench keeps
the sparse solver: with klu its ramp stalled 2 us in at slow_cold with the
1 us largest step, and with a 100 ns step it passed at the four corners
(157 to 36 s at slow_cold) but stalled 1.6 us in at ff, bcs, -40 C and
3.6 V. The loop bench took longer with klu (272 against 187 s at typ), and
the trim bench's operating points fail with it, so both keep the sparse
solver. The cmrr and model benches, whose operating points are of the same
kind, were not tried with it.

With the function bench on klu, version d5bd034 took 108.7 CPU minutes
(6,443 s user and 77 s sys) in 18.5 minutes, with the same figures, and the
trim bench 3,155 s of it. The budget stays unmet and is listed in
``signoff/pending``.

Version be2344b, with the strings redrawn, their wiring in the simulated core
and the loop's ramps at trtol=1, took 163.4 CPU minutes (9,694 s user and
110 s sys) in 28.4 minutes. As the sum of each run's wall time, the trim bench
took 4,647 s (40 samples of 61 to 110 s, and the four nominal parts), the
loop bench 1,372 s, steer 616 s, model 430 s, startup 409 s, cmrr 292 s and
function 272 s. On the same machine the verify run of sample 19 alone took
65 s with the redrawn core, 65 s with the same core without its wiring
resistors and 73 s with the core of d5bd034, so the redraw did not slow the
trim bench. The loop bench, whose ramps now take trtol=1, took 1,372 s
against 856 s in version 213356e. Version ad46e9a runs the same simulations
and took 177.9 CPU minutes in 31.6 minutes on the same machine.

