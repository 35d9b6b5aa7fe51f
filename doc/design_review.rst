Design review
=============

The plan was reviewed against the specification before any circuit was
drawn up, by hand calculation and by reading the kit's model cards. Each
finding below has its fix in the design and a bench or test that covers it.
A second reading of the plan gave four more cases (C1 to C4), and a review
of the first cut gave F1 to F4, which are kept in the same table. Results
of R1 to R9 are from the first cut's schematic. Later results say whether
they come from the schematic or from the extracted core. Bench results come
from ``signoff sim signoff/intrim.toml BENCH --corner CORNER`` and block
results from ``tools/spicerun DECK CORNER``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it shows now
   * - R1
     - A resistor drop for the cascode bootstrap is PTAT, so the pair's VCE
       would be 1.19 V at 85 C at rest and 1.3 to 1.5 V after a large step or
       during the supply ramp, above the 1.2 V that the specification allows.
     - blocker
     - The drop is a diode-connected npn13G2 at the pair's current density,
       so VCE follows one VBE. A bleed of about 1 uA on each cascode keeps a
       starved cascode on.
     - The function bench prints the largest VCE of every npn13G2 over the
       ramp and the staircase (vce_max): 0.761 V at typ, 0.838 V at
       slow_cold and 0.695 V at fast_hot. The block bench ``benches/blocks/input_stage_tb.sp`` sweeps
       the differential input 0.5 V each way and prints each side's largest
       VCE. At fast_hot (``tools/spicerun benches/blocks/input_stage_tb.sp fast_hot``) the largest VCE of either side is 0.701 V and the least 0.499 V.
   * - R2
     - With GBW and Cc fixed, the second stage's transconductance is small,
       so the PMOS mirror's flicker noise reaches the input multiplied by
       about 5, and a mirror fast enough for the phase margin fails the noise
       row at fast_hot.
     - blocker
     - The mirror is degenerated with rppd, the second stage runs near 5 uA a
       side, and Cc is 25 pF for a GBW near 2.5 MHz.
     - The noise bench prints each device's share: 7.32 nV/rtHz at typ.
       ``benches/blocks/second_stage_tb.sp`` at typ reads the mirror pole at
       10.9 MHz and a mirror gm R of 2.6. The noise bench gives 6.79 nV/rtHz at slow_cold and 7.67 nV/rtHz at fast_hot, where the pair gives 4.40, the mirror and its degeneration 4.5 together, and the second-stage pair and its degeneration 3.6 together.
   * - R3
     - A five-level switch tree a side puts about 1 pF on the first-stage
       load node, and the phase margin at code +31 and fast_hot falls to 43
       to 49 degrees.
     - major
     - One PMOS switch per tap, 2 um wide, driven one-hot by a 2 + 3 bit
       predecode and a NOR2 per tap.
     - The loop bench at codes 0 and +31 with either load return: phase
       margin 71.1 to 74.3 degrees at typ, 74.4 to 78.0 at slow_cold and 66.5 to 69.6 at fast_hot, with the least margin at code +31 in every corner. The input stage's block bench read 0.73 pF on the load node at fast_hot in the first cut, above the plan's 0.6 pF, and put its pole at 10.6 MHz. With 48 pair devices a side and the drain clamps it reads 0.77 pF and 9.1 MHz at typ.
   * - R4
     - The sign of the code hung on wiring that the plan left open. A
       reversed sign still trims every sample in an exhaustive search, and
       the follower latches if the wrong half drives the mirror's diode side.
     - major
     - Sides are named N and P by their bases. A positive code loads side N,
       and tn31 drives the second-stage input whose drain is out2.
     - The trim bench prints the first step each way: -115.2 uV for +1 and
       +115.0 uV for -1 at typ, the same signs in all 40 samples. The tcltest
       case ``steps-reversed`` rejects a table with the sign reversed. The
       loop bench prints the sign of the low-frequency gain from INP to OUT,
       which the project's row gain_sign holds at +1 at every corner.
   * - R5
     - In one long ngspice run a failed measure keeps its old value and a
       failed operating point falls back to a transient one, so a stale
       neighbour or a missing cold point can pass as a trimmed offset or as
       zero drift.
     - major
     - Every point is printed with its code and temperature after being
       cleared to a sentinel on a fresh plot. A missing point, a sentinel or
       a transient fallback fails the run, and the residual is verified in a
       fresh run at the picked code.
     - tcltest cases ``log-stale``, ``log-sentinel``, ``log-transient`` and
       ``drift-missing`` are rejected with the file and line named. The trim
       bench ran all 40 samples at typ with no rejected point.
   * - R6
     - Contact resistance is a large part of a narrow segment and has its own
       temperature coefficient, so the step ratio moves with the resistor
       corner and adds drift that the trim cannot cancel.
     - minor
     - Segments are 20 um wide, which keeps contacts under 4 % of a segment.
     - The trim bench at 27 C: step 115.2 uV and span 3.566 mV with the typ models, 115.0 uV and 3.557 mV with the slow_cold models, 115.6 uV and 3.578 mV with the fast_hot models. Drift over 40 samples is at most 0.46 uV/C.
   * - R7
     - The plan's operating-point table ignored the PTAT load drops and the
       kit's VBE, and placed the tightest headroom wrongly.
     - minor
     - The table was recomputed with VCE equal to VBE and a PTAT load drop.
     - ``benches/blocks/input_stage_tb.sp`` prints each device's VCE and the
       cascodes' VDS at codes 0 and 31. With the fast_hot models the pair's VCE is 0.743 V at -40 C and 0.562 V at 85 C, the cascodes keep at least 1.09 V of VDS, and the bootstrap source keeps 0.55 V of margin.
   * - R8
     - Trim is a 27 C operation, and a trim bench run at the corner's
       temperature would fail span and step for no fault.
     - minor
     - The trim bench sets 27 C for the table at every corner, and sweeps
       -40 to 85 C only for drift.
     - The trim bench at slow_cold and fast_hot holds step and span within their limits (R6).
   * - R9
     - 25 pF of Cc is larger than the largest single MIM device that the kit's
       rules allow.
     - minor
     - Cc is three cmim devices in parallel.
     - ``spice/output_stage.sp``. The DRC check applies once the output stage
       is drawn, which it is not yet.
   * - C1
     - Every bench simulated the schematic input stage, so a load-node
       capacitance that the drawn strings and tap wires add would take phase
       margin that no row shows.
     - major
     - The core is drawn, and every bench of ``signoff/intrim.toml``
       simulates its extracted netlist (``make extract``). The extraction
       moved the load pole at code +31 from 6.0 to 3.9 MHz at typ and the
       least phase margin to 51.9 deg at fast_hot, so Rz was raised to
       3.0 kOhm, whose zero near 2.4 MHz cancels most of the pole's lag
       (design notes). The row load_pole of ``signoff/input_stage.toml``
       holds the pole at 3 MHz or more, where it would cost 10 deg more at
       fast_hot than now and leave 60 deg.
     - ``benches/load_pole.sp`` on the extracted core with the other blocks
       as schematics: 3.50 MHz at slow_cold to 4.29 MHz at fast_hot
       (``signoff run signoff/input_stage.toml``, item load_pole/schematic).
       Mismatch survives the extraction: the offset before trim over the 40
       samples of the trim bench at typ has a sigma of 508 uV on the
       extracted core and 609 uV on the schematic (38 samples,
       ``signoff sim signoff/intrim.toml trim --corner typ --schematic``).
       The two draws differ because ngspice draws mismatch in netlist order,
       so they are two independent draws of the same spread. Every npn13G2
       and every segment is its own device in the extracted netlist (140
       npn13G2, 76 rppd).
   * - C2
     - The return of the 10 kOhm load was not stated. A load to VSS adds
       tens of microvolts of offset through the output stage and lowers out2.
     - major
     - The trim and loop benches measure with the load returned to VDD/2 and
       to VSS and report the worst.
     - The trim bench's residual is the worse of the two returns (tcltest
       case ``residual-load``), and the loop bench's four settings cover
       codes 0 and +31 with either return.
   * - C3
     - Drift as a signed slope passes a falling offset and reads zero for a
       curved one equal at both ends.
     - major
     - Drift is the spread of the five offsets divided by 125 C, never
       negative.
     - tcltest cases ``drift-falling`` and ``drift-curved``.
   * - C4
     - Slow transistors are never run with fast passives, or the reverse, so
       a smaller Cc with larger bias currents at ss and -40 C can take the
       phase margin to its limit unseen.
     - major
     - Both crossings are hand-run corners (``slow_cold_fast_passives``, ss
       with bcs passives at -40 C and 3.0 V, and ``fast_hot_slow_passives``,
       ff with wcs passives at 85 C and 3.0 V). The phase margin at the first
       is 66.5 deg, 7.9 deg under slow_cold, so the case holds in direction
       but the row is met. The second showed the input pair saturating when
       fully steered, which the drain clamps of F1 mend.
     - ``tools/spicerun DECK slow_cold_fast_passives`` and
       ``tools/spicerun DECK fast_hot_slow_passives``, first and second
       crossing in that order. ``benches/steer.sp``: least VCE 0.693 and
       0.476 V. ``benches/loop.sp``: at least 102.5 and 102.7 dB, at least
       66.5 and 74.7 deg. ``benches/startup.sp``: 11.8 and 10.0 us.
       ``benches/function.sp``: 72.1 and 94.7 uV, 6.50 and 7.59 us, VCE at
       most 0.836 and 0.678 V. ``benches/blocks/input_stage_tb.sp``: least
       VCE over the sweep 0.700 and 0.476 V, step 115.4 and 114.5 uV, span
       3.575 and 3.550 mV, load node 746 and 796 fF.
       ``benches/blocks/ptat_ref_tb.sp``: unit current 4.37 uA at -40 C and
       5.54 uA at 85 C. ``benches/blocks/trim_switches_tb.sp``: one low gate
       a side at all 63 codes at both. ``benches/blocks/second_stage_tb.sp``:
       mirror gm R 2.40 and 2.69, gain 50.1 and 50.7 dB.
       ``benches/blocks/two_stage_tb.sp``: phase margin 71.2 and 79.6 deg.
       Steer and the loop at the first crossing ran without the core's wire
       loads, the rest with them (their removal moved the loop by 0.03 deg).
       The crossings are not corners of the sign-off run. After the core
       was drawn and Rz raised, the loop, steer, startup and function
       benches ran again at both crossings on the extracted core
       (``CORE=extracted tools/spicerun DECK CORNER``): phase margin at
       least 79.4 and 70.7 deg, least steered VCE 0.674 and 0.449 V (every
       level read whole),
       start-up 11.7 and 10.3 us, function 72.1 and 94.7 uV, 6.58 and
       7.74 us, largest VCE 0.837 and 0.678 V. Once the dummy devices were
       left out of the simulated core, which cut the sign-off run's CPU
       time by more than half, the second crossing became the fourth corner
       of ``signoff/intrim.toml``, where every row is judged; the first
       stays a hand run with the figures above.

       With the core redrawn, every deck bench ran once by hand on the
       extracted core at the six crossings of ss transistors and wcs
       passives, and of ff transistors and bcs passives, with 3.0 and
       3.6 V at -40 and 85 C that are not sign-off corners
       (``CORE=extracted VDD=V TEMP=T tools/spicerun benches/DECK.sp
       slow_cold``, or ``fast_hot``). Over the six: start-up 10.0 to
       11.6 us, function error 45 to 203 uV (limit 500 uV), settling 5.2
       to 9.4 us, largest VCE 0.841 V (the function bench run again with
       the klu solver), least steered VCE 0.399 V, CMRR
       112.7 to 116.2 dB, noise 6.0 to 8.6 nV/rtHz, supply current 247 to
       453 uA, bias current 10 to 99 nA. The register bench, which
       ``tools/spicerun`` cannot run, ran through ``signoff sim
       signoff/intrim.toml register --corner CORNER --at vdd=V``: a move of
       4.91 to 5.01 steps, except at ss, -40 C and 3.6 V, where it finds no
       operating point (``signoff/pending``). The loop bench, over its six
       settings (codes 0, +31 and -31, each load return):

       .. list-table::
          :header-rows: 1

          * - Crossing
            - Gain (dB)
            - Phase margin (deg)
            - Unity gain (MHz)
            - Pole at +31 / -31 (MHz)
          * - ss, wcs, 3.6 V, -40 C
            - 102.9 to 106.6
            - 83.7 to 86.3
            - 2.66 to 3.10
            - 3.98 / 3.94
          * - ss, wcs, 3.0 V, 85 C
            - 102.4 to 105.2
            - 84.9 to 87.2
            - 2.46 to 2.82
            - 3.87 / 3.83
          * - ss, wcs, 3.6 V, 85 C
            - 103.0 to 106.1
            - 84.2 to 86.5
            - 2.63 to 3.03
            - 3.92 / 3.88
          * - ff, bcs, 3.0 V, -40 C
            - 103.1 to 106.0
            - 74.7 to 77.4
            - 3.44 to 3.88
            - 4.86 / 4.79
          * - ff, bcs, 3.0 V, 85 C
            - 103.2 to 105.7
            - 75.1 to 77.3
            - 3.46 to 3.84
            - 4.78 / 4.71
          * - ff, bcs, 3.6 V, -40 C
            - 104.0 to 107.3
            - 73.9 to 76.6
            - 3.69 to 4.19
            - 4.91 / 4.84

       The gain sign is +1 and the clamps carry under 4 pA at all six. At
       every crossing but the first, the ramp to code +31 or -31 stalled at
       its pin switch and its repeat with trtol=1 finished (design notes).
   * - F1
     - Once 0.1 V or more of differential input steers the whole tail into
       one half of the pair, its load drop doubles, and at 85 C and 3.0 V
       the tap switch, with its body at VDD, drops 0.84 V more. The cascode
       drain falls to 0.99 V and the conducting half saturates (VCE 7 mV
       with ff transistors and wcs passives), drawing a large base current.
     - major
     - A clamp on each cascode drain, an hv NMOS from VDD whose gate is the
       top tap of the other string. It is off at balance (gate-source
       voltage about 0.2 V) and holds the drain 1.2 V below VDD once the
       other side's current has gone. This adds two devices to the core and
       changes its architecture.
     - ``benches/steer.sp``, row steer_vce (at least 0.3 V at 3.0 V, -40 and
       85 C, every corner): least VCE 0.454 V at typ, 0.434 V at slow_cold
       and 0.468 V at fast_hot, all at 85 C. The fault
       ``clamp_own_string`` ties each clamp's gate to its own string and
       must fail the row.
   * - F2
     - With 16 separate npn13G2 a side the untrimmed offset's sigma is about
       1.06 mV, and the trim span of 3.56 mV covers only 3.4 sigma.
     - major
     - 48 separate npn13G2 a side, drawn as an 8 by 12 common-centroid
       array, and 20 separate replica devices at the pair's density.
     - The row offset_sigma of ``signoff/intrim.toml`` holds the sigma of
       trim.offset_untrimmed_uv over the 40 samples at 750 uV or less. On
       the extracted core the default draw gives 508 uV and a second
       draw (``--seed 7``) 656 uV over 38 samples, so the span covers at
       least 5.4 sigma. A follower at code 0 over seeds 1 to 40 on the
       schematic gave 591 uV.
   * - F3
     - The cmrr bench passed its offsets through strings of about six
       digits, so a sample whose offset moved by less than that read a move
       of zero and stopped the bench on a division by zero.
     - major
     - The three offsets come from one DC sweep of the common mode and stay
       in one vector. A move under the bench's resolution of 0.1 uV prints
       the 120 dB that the resolution bounds.
     - The row cmrr over the 40 samples at typ.
   * - F4
     - A whole CI run took about 220 CPU minutes, close to two hours on a
       CI machine of 2 cores.
     - major
     - The trim procedure searches the code in 4 to 6 operating points and
       measures the whole table only for the nominal part, the drift sweeps
       take 5 C steps, and the transient benches a 100 ns largest step
       (design notes).
     - The CPU time of two whole CI runs in the README.

Review of the drain clamps
--------------------------

The drain clamps of F1 change the architecture of the core, so the change
was read against the specification by a reviewer who had no part in it,
with hand calculations and simulations of the schematic and the extracted
core at the sign-off corners and at crossings of ss and ff transistors with
wcs and bcs passives, -40 and 85 C, 3.0 and 3.6 V, and codes 0, +31 and -31.
It found no fault. Two remarks led to changes:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Remark
     - Change
     - Covered by
   * - The clamp holds the steered side's cascode drain 1.20 to 1.25 V
       below VDD, where the design notes said about 1 V.
     - The design notes give 1.2 V.
     - ``benches/steer.sp``
   * - The steer row read only the last 2 us of each level, while the code
       change at 34 us briefly takes the pair's VCE lower (0.357 V against
       0.408 V with ss transistors, bcs passives, 85 C and 3.0 V).
     - The row reads every level whole, from 2 us after the ramp on.
     - Row steer_vce: 0.394 V at slow_cold, 85 C, 3.0 V on the extracted
       core.

Checked and not found: leakage of an off clamp (at most 49 fA at ff, wcs,
85 C, about 0.05 nV of offset), saturation of the pair fully steered at
every crossing and code, phase reversal when fully steered, a loss of phase
margin from the clamps and their tap buses, a start-up latch at codes +31
and -31, and a path for common mode or noise through the clamps.

Review of the drawn core and the model
--------------------------------------

The landed design, with the input stage drawn and extracted, was run again
as a whole and read in three passes (circuits and benches, layout and
extraction, model, logic and datasheet). It gave G1 to G8. The fixes change
no circuit. Figures of the trim bench come from ``signoff sim -j 7
signoff/intrim.toml trim --corner typ --samples 40`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it shows now
   * - G1
     - Every offset bench read V(OUT) - V(INP) with 1 kOhm from OUT to INN,
       which adds the bias current of INN times 1 kOhm (38.5 uV at 27 C).
       The nominal part read 64.9 uV at code 0 where its input offset is
       26.4 uV, and the procedure picked code +1, where the input offset is
       -88.5 uV.
     - major
     - The offset is read as a tester reads it, V(OUT) - V(MID), with 1 kOhm
       at both inputs, in the trim procedure (table, search, verify, drift),
       the model bench, the logic bench's run on the model and the register
       bench. The verify run prints V(INN) - V(INP) beside every point.
     - Row offset_reading bounds the difference of the two readings at
       12 uV at every corner; over the 40 samples at typ it is at most
       1.31 uV. The nominal part at typ reads 26.4 uV at code 0 and trims to
       code 0 (residual 26.4 uV, worse load). The worst sample (4) reads
       -169.0 uV untrimmed and -63.5 uV at code -1.
   * - G2
     - The procedure never compared the residual with a limit, a part whose
       simulation failed wrote no log line, and the logged temperature was
       a literal 27.
     - major
     - ``intrim::trim::procedure`` takes the limit, and every part gets one
       log line with pass or fail, the reason, the code, the residual and
       the temperature that the run reports, also when it stops with an
       error.
     - tcltest cases of ``tests/trim.test``: a part beyond the span, a
       residual over the limit at its best code, a failed simulation and an
       unreadable log logged as fails with their reasons, a good part
       logged as a pass. All 41 parts of the run above have a pass line.
   * - G3
     - The yield record drew from typed-in spreads, one of which no bench
       produced, and never drew the step ratio.
     - moderate
     - ``tools/yield.tcl`` takes the untrimmed spread from the trim bench's
       samples of a named run, the later stages' from a seeded mismatch
       run of the later-stage block deck and the step ratio's from the
       strings' own mismatch draws.
     - ``make yield SIGNOFF_RUN=...`` prints each spread with the folder it
       came from (datasheet, section Offset over a production lot).
   * - G4
     - The pending row of the core's load pole blamed the tool, while four
       cells of its bench were simply not drawn.
     - major
     - The block row of ``signoff/input_stage.toml`` simulates the extracted
       core alone, with the switch bank, the second stage's input and the
       bias as fixtures whose values name their source. The pole with the
       real blocks stays a row of ``signoff/intrim.toml``.
     - ``signoff run signoff/input_stage.toml`` ends SIGNOFF PASS.
   * - G5
     - Nothing checked the placement. A pair array in columns passed Magic's
       DRC and signoff's drc and lvs with the two sides' centroids 7.6 um
       apart.
     - moderate
     - ``tools/rules/measure_placement.py`` finds every matched group by its
       nets on the GDS, prints its centroid offset in both axes and fails
       over 5 nm, holds the strings to their stated bound, and checks the
       ring dummies and the segment order. ``make rules`` runs it.
     - ``tests/placement.test`` (a matched pair, one shifted by a grid step,
       a dummy on a live net, two segments swapped) and the fault
       ``column_pattern`` of ``signoff/input_stage.toml``, caught through
       the measure.
   * - G6
     - The top resistors lay 4.0 um apart, the cascodes 77.5 um and the
       bleeds 118.2 um, and 39 % of the 52,110 um2 core was an empty corner
       or a full-width bus channel.
     - moderate
     - Each top resistor is two halves in an A-B-B-A row between dummies,
       and the cascodes, bleeds, tail halves and clamps are interdigitated
       pairs about the centre of the MOS row. The core is 203.3 by
       169.4 um (34,452 um2).
     - The placement measure passes on the core, and signoff prints its
       area.
   * - G7
     - Code -31 was never run in the loop bench, the clamps' current at
       balance was a hand figure, the antenna deck was not run, a stray
       ``rtl/trim_reg.sv.orig`` lay in the sources, and the datasheet gave
       1 kOhm sources for the noise bench.
     - minor
     - The loop bench runs codes 0, +31 and -31 and prints the clamps'
       current at code 0. ``make rules`` runs the kit's antenna deck. The
       stray file is gone, ``*.orig`` is ignored and every fault patch
       applies to a copy. The datasheet gives 50 Ohm.
     - Rows phase_margin and clamp_current at every corner, ``make rules``.
   * - G8
     - At ss, wcs, -40 C and 3.6 V the loop bench found no operating point
       from a cold start, so gain, phase margin and gain sign went
       unmeasured.
     - major
     - The loop's operating points come from the end of a supply-ramp
       transient, and codes +31 and -31 from a ramp that moves the pins
       from code 0 at 25 us. A ramp that ends early is run once more with
       trtol=1.
     - C4 above: at that point 102.9 to 106.6 dB and 83.7 to 86.3 deg over
       the six settings, and every deck bench at the six crossings.
   * - G9
     - Single-cut links (23 to 54 Ohm), unseen by the extraction, made the
       largest step 181.1 uV.
     - major
     - Segments head to head joined by plates, wiring measured on the GDS
       and simulated.
     - Rows step_wiring, top_wiring_difference and trim_step.
