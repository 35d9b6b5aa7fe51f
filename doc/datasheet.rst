Intrim datasheet
================

Intrim is a bipolar-input precision operational amplifier hard macro on IHP
SG13G2 for the gain stage of a data-acquisition front end. Its input pair is
48 + 48 npn13G2 with rppd collector loads, and its offset is trimmed once, at
27 C, by the ratio of those loads. The pair's offset is VT times the log of
its load and saturation-current ratios, so a load ratio that cancels the
offset at 27 C cancels its PTAT drift as well. The trim code is
sign-magnitude on six pins, from -31 to +31, held by the host-side register
``trim_reg``.

Unless a row says otherwise, every figure comes from ``signoff run
signoff/intrim.toml`` in ``make test`` on a clean clone of version be2344b.
That run simulates the drawn and extracted input stage with the other four
blocks as schematics (written "extracted" below). The extracted core carries
its capacitance from Magic and, in series with its resistors, the wiring of
the collector loads as measured on its GDS, so the trim figures count that
wiring. No figure of the schematic
core is given, because the extracted core replaces it in every bench. Offset, drift and CMRR are
over 40 mismatch samples at typ. The other rows are taken at the four
corners below, and minimum and maximum are over the corners.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - ground
   * - inp
     - input
     - non-inverting input
   * - inn
     - input
     - inverting input
   * - out
     - output
     - class-A output, for 10 kOhm and 10 pF
   * - ts
     - input
     - trim sign, VDD logic, weak pull-down
   * - tm4 to tm0
     - input
     - trim magnitude, VDD logic, weak pull-down

An open trim pin reads 0, so an untrimmed part runs at code 0.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 3.0 to 3.6 V
   * - temperature
     - -40 to 85 C
   * - input common mode
     - VDD/2
   * - load
     - 10 kOhm to VDD/2 or to vss, 10 pF
   * - source resistance
     - 1 kOhm at each input, 50 Ohm in the noise bench

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - Supply
     - Temperature
   * - typ
     - tt
     - typical
     - 3.3 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 3.0 V
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - 3.6 V
     - 85 C
   * - fast_hot_slow_passives
     - ff
     - wcs
     - 3.0 V
     - 85 C

The other crossing, ss transistors with bcs passives at -40 C and 3.0 V, is
a hand run, and so are ss transistors with wcs passives and ff transistors
with bcs passives at both supply ends and both temperature ends (C4 of
``doc/design_review.rst``). Every deck bench passed at each of them except the
register bench at ss, -40 C and 3.6 V, which finds no operating point. Those
hand runs were made before the strings were redrawn head to head. Since then
only the loop bench has run again at the six crossings of ss with wcs and ff
with bcs, through ``signoff sim``, and it passes at each (phase margin 74.9
to 88.5 deg, gain at least 102.4 dB).

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 22 8 8 8 12 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Offset before trim
     - code 0, 27 C, typ, 40 samples
     - -599 uV
     - sigma 408 uV
     - 984 uV
     - sigma at most 750 uV
     - extracted, trim bench
   * - Offset after trim
     - 27 C, typ, 40 samples, worse load
     - -65.6 uV
     -
     - 57.0 uV
     - -100 to 100 uV
     - extracted, trim bench
   * - Drift after trim
     - -40 to 85 C, typ, 40 samples
     - 0.004 uV/C
     -
     - 0.623 uV/C
     - at most 3 uV/C (1 stretch)
     - extracted, trim bench
   * - Trim span, smaller direction
     - 27 C
     - 3.546 mV
     - 3.557 mV
     - 3.568 mV
     - at least 3.5 mV
     - extracted, trim bench
   * - Largest trim step
     - 27 C
     - 115.0 uV
     - 115.4 uV
     - 115.7 uV
     - at most 120 uV
     - extracted, trim bench
   * - Wiring beside a trim segment
     - largest share of its segment, typical (high-end) sheet and cut values
     -
     - 0.37 % (0.48 %)
     -
     - at most 1 % (2 %), own rows
     - GDS of the drawn core, wiring bench
   * - Open-loop DC gain
     - 10 kOhm and 10 pF, codes 0, +31 and -31, both load returns
     - 101.9 dB
     - 103.4 dB
     - 106.6 dB
     - at least 80 dB
     - extracted, loop bench
   * - Phase margin
     - unity gain, same settings
     - 75.7 deg
     - 81.2 deg
     - 88.8 deg
     - at least 55 deg
     - extracted, loop bench
   * - Unity-gain frequency
     - same settings
     - 2.51 MHz
     - 3.13 MHz
     - 4.27 MHz
     -
     - extracted, loop bench
   * - Start-up
     - 10 us supply ramp, follower settled to 5 mV
     - 10.0 us
     - 10.3 us
     - 12.2 us
     - at most 100 us
     - extracted, startup bench
   * - DC CMRR
     - common mode 0.1 V each way, typ, 40 samples
     - 104.7 dB
     -
     - 120 dB (resolution)
     - at least 85 dB
     - extracted, cmrr bench
   * - Input noise
     - 1 kHz, from .noise
     - 6.79 nV/rtHz
     - 7.32 nV/rtHz
     - 8.19 nV/rtHz
     - at most 10 nV/rtHz
     - extracted, noise bench
   * - Supply current
     - typ, 3.3 V, 27 C
     -
     - 345 uA
     -
     - at most 1 mA
     - extracted, supply bench
   * - Input bias current
     - -40 C
     - 8.6 nA
     - 17.1 nA
     - 26.7 nA
     - at most 100 nA (stretch)
     - extracted, bias bench
   * - Static error, gain of 10
     - input staircase, code 0
     - 80.1 uV
     - 90.2 uV
     - 94.5 uV
     - at most 500 uV
     - extracted, function bench
   * - Settling to 0.1 %
     - gain of 10, 150 mV input step
     - 5.02 us
     - 6.86 us
     - 9.83 us
     - at most 10 us at typ
     - extracted, function bench
   * - Largest VCE of any npn13G2
     - whole function run, ramp included
     - 0.679 V
     - 0.762 V
     - 0.835 V
     - at most 1.2 V
     - extracted, function bench
   * - Least VCE of the pair, fully steered
     - 0.1 and 0.5 V each way, 3.0 V, -40 and 85 C
     - 0.399 V
     - 0.418 V
     -
     - at least 0.3 V (own row)
     - extracted, steer bench
   * - Tester's reading less the input offset
     - verify run at 27 C, worse load, nominal part at each corner
     - 0.018 uV
     - 0.036 uV
     - 0.058 uV
     - at most 12 uV (own row)
     - extracted, trim bench
   * - Drain clamp current at balance
     - code 0, load to VDD/2
     -
     -
     - 24 fA
     - at most 2.5 nA (own row)
     - extracted, loop bench
   * - First-stage load pole
     - code +31, whole amplifier
     - 4.16 MHz
     - 4.70 MHz
     - 5.21 MHz
     - at least 3 MHz (own row)
     - extracted, loop bench
   * - Offset move through ``trim_reg``, code 0 to +5
     - typ, 27 C
     -
     - 4.95 steps
     -
     - 4.5 to 5.5 steps (own row)
     - extracted, register bench
   * - Recovery after a code change
     - typ, to a quarter step after the load edge
     -
     - 0.41 us
     -
     - at most 20 us
     - extracted, register bench
   * - Model against transistors
     - offset at every code, typ, 27 C
     -
     - 1.03 uV
     -
     - at most 30 uV
     - model and extracted, model bench

The typical gain, margin and unity-gain frequency are the least of the six
loop settings at typ; the greatest unity-gain frequency there is 3.61 MHz. Every row of the specification is met,
and no row is unmet.

Trim transfer and offset
------------------------

.. image:: plots/trim_transfer_typ.png

Offset of the nominal part at typ against trim code, the step between
neighbouring codes, and the model less the transistors, from the trim and
model benches at typ (extracted core and model). A positive code lowers the
offset, read as a tester reads it, V(OUT) - V(MID) in a follower with
1 kOhm at each input.

.. image:: plots/offset_trim_typ.png

Offset of each of the 40 mismatch samples at typ before trim (code 0) and
after trim (worse of the two load returns), from the trim bench at typ.

.. image:: plots/offset_temperature_typ.png

Offset of the 40 trimmed samples at typ from -40 to 85 C for both load
returns, from the verify runs of the trim bench at typ. The box drift is
0.004 to 0.623 uV/C.

Offset over a production lot, from the model
---------------------------------------------

``make yield SIGNOFF_RUN=build/signoff/intrim`` trims 1000 parts of the
Verilog-A model with the production procedure, about the model's
parameters at typ (from ``signoff sim signoff/intrim.toml model --corner
typ``), with seed 1. Every spread comes from a run, which the command prints
with its folder:

.. list-table:: Spreads of ``make yield``, from the sign-off run of version be2344b
   :header-rows: 1

   * - Spread
     - Sigma
     - Run
   * - Offset before trim
     - 408.0 uV
     - trim bench, 40 samples at typ
   * - Later stages, at the sense nodes
     - 709.2 uV (37.3 uV at the input, first-stage gain 19.04)
     - later-stage block deck, 24 mismatch seeds at typ
   * - Step ratio of each string
     - 3.73e-6 (n) and 3.53e-6 (p) about 0.004172 (n) and 0.004171 (p)
     - the strings' own mismatch, 24 seeds at typ
   * - Input pair
     - 406.3 uV
     - the rest of the offset before trim

.. list-table:: ``make yield``, 1000 model parts at typ, 27 C for the offsets, -40 to 85 C for the drift
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Offset before trim
     - 26.4 uV
     - 419.6 uV
     - -1368.1 uV
     - 1157.1 uV
   * - Offset after trim
     - -3.6 uV
     - 37.2 uV
     - -67.1 uV
     - 57.3 uV
   * - Drift after trim
     - 0.134 uV/C
     - 0.093 uV/C
     - 0.001 uV/C
     - 0.530 uV/C

Every part was trimmed, none ends outside 100 uV or above 3 uV/C, and the
widest part before trim lies well inside the trim span. The mean before trim
lies near the nominal part's own offset at code 0 (26.3 uV at typ in the
trim bench), while the pair alone has a systematic offset of -0.13 to
-0.16 uV over the corners (model bench, ``pair_offset_uv``), as the 0.10 Ohm
by which side N's top-resistor wiring exceeds side P's gives. The command and the line
of every part are in ``build/yield/yield.txt``.

Loop and noise
--------------

.. image:: plots/open_loop_typ.png

Open-loop gain and phase at typ into 10 kOhm and 10 pF, for codes 0, +31 and
-31 with the load returned to VDD/2 or to vss, from the loop bench at typ. The
dashed lines are the 80 dB limit and the -125 deg that a 55 deg margin at
unity gain allows.

.. image:: plots/noise_typ.png

Input noise density at typ in a follower with 50 Ohm sources, from the noise
bench at typ: 7.32 nV/rtHz at 1 kHz.

Trimming a part
---------------

The procedure is the Tcl package ``tcl/trim`` (``intrim::trim::procedure``).
It runs on a part in unity gain at 27 C, with 1 kOhm at each input and the
load returned to VDD/2:

#. Measure the offset at codes 0, +1 and -1. The two first steps must have
   opposite signs, with +1 lowering the offset, or the part is rejected.
#. Take the code that the first steps predict, and measure codes until the
   code of least residual has both neighbours measured (4 to 6 codes).
#. Load the picked code, and measure the residual again with the load
   returned to VDD/2 and to vss, together with the input offset
   V(INN) - V(INP) and the drift from -40 to 85 C. The residual at VDD/2
   must agree with the search within 1 uV.
#. Judge the residual of the worse load against the limit of 100 uV, and
   log the part in one line with pass or fail, the reason, the code, the
   residual and the temperature that the run reports:
   ``part=typ-sample1 status=pass reason=within-limit code=+2 residual_uv=+54.120 temp=27 limit_uv=100``.

The reasons for a fail are over-limit, beyond-span (a residual over the
limit at code +31 or -31 with the sign of the offset before trim),
simulation-failed, log-unreadable, sign-reversed, unrepeatable and
search-disagrees. A part that stops on an error is logged as a fail before
the error goes on. A simulation run whose points cannot all be read is
repeated once with 50 fixed source steps before the part fails.

The code is loaded through ``trim_reg`` (README, section Trim register): six
rising edges with ``shift`` high move ts, tm4, tm3, tm2, tm1 and tm0 into
the chain, sign first, and one rising edge with ``load`` high applies all
six pins at once. The pins never see a partial code. After the load edge the
offset settles to a quarter step within 0.41 us at typ, well inside the
20 us that a code change is allowed. ``capture`` followed by six shifts
reads the applied code back on ``sdo``.

Drawn core
----------

.. image:: plots/input_stage_layout.png

The input stage as drawn by ``layout/input_stage.tcl`` (202.9 by 169.4 um),
from ``build/layout/input_stage.gds`` by ``tools/plot_layout.py``. Its DRC is
clean in Magic and in the kit's KLayout deck, and LVS matches
(``doc/layout.rst``).
