Design review
=============

The plan was reviewed against the specification before any circuit was
drawn up, by hand calculation and by reading the kit's model cards. Each
finding below has its fix in the first cut and a bench or test that covers
it. A second reading of the plan gave four more cases (C1 to C4), which are
kept in the same table. Results are from the schematic with estimated wire
loads. Bench results come from ``signoff sim signoff/intrim.toml BENCH
--corner CORNER`` and block results from ``tools/spicerun DECK CORNER``.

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
       ramp and the staircase (vce_max): 0.792 V at typ and 0.734 V at
       fast_hot. The block bench ``benches/blocks/input_stage_tb.sp`` sweeps
       the differential input 0.5 V each way and prints each side's largest
       VCE. At fast_hot (``tools/spicerun benches/blocks/input_stage_tb.sp fast_hot``) the largest VCE of either side is 0.740 V.
   * - R2
     - With GBW and Cc fixed, the second stage's transconductance is small,
       so the PMOS mirror's flicker noise reaches the input multiplied by
       about 5, and a mirror fast enough for the phase margin fails the noise
       row at fast_hot.
     - blocker
     - The mirror is degenerated with rppd, the second stage runs near 5 uA a
       side, and Cc is 25 pF for a GBW near 2.5 MHz.
     - The noise bench prints each device's share: 7.35 nV/rtHz at typ.
       ``benches/blocks/second_stage_tb.sp`` at typ reads the mirror pole at
       10.9 MHz and a mirror gm R of 2.6. The noise bench gives 6.83 nV/rtHz at slow_cold and 7.70 nV/rtHz at fast_hot, where the pair gives 4.43, the mirror and its degeneration 4.5 together, and the second-stage pair and its degeneration 3.6 together.
   * - R3
     - A five-level switch tree a side puts about 1 pF on the first-stage
       load node, and the phase margin at code +31 and fast_hot falls to 43
       to 49 degrees.
     - major
     - One PMOS switch per tap, 2 um wide, driven one-hot by a 2 + 3 bit
       predecode and a NOR2 per tap.
     - The loop bench at codes 0 and +31 with either load return: phase
       margin 71.6 to 74.9 degrees at typ, 74.9 to 78.5 at slow_cold and 67.1 to 70.2 at fast_hot, with the least margin at code +31 in every corner. The input stage's block bench reads 0.73 pF on the load node at fast_hot, above the plan's 0.6 pF, and puts its pole at 10.6 MHz.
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
       cascodes' VDS at codes 0 and 31. With the fast_hot models the pair's VCE is 0.768 V at -40 C and 0.601 V at 85 C, the cascodes keep at least 1.09 V of VDS, and the bootstrap source keeps 0.54 V of margin.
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
     - Every bench simulates the schematic input stage, so a load-node
       capacitance that the drawn strings and tap wires double would take
       about 10 degrees of phase margin that no row shows.
     - major
     - Not built yet. Once the core is drawn, ``spice/intrim.sp`` must use
       its extracted netlist, with device mismatch kept, in every binding
       row, and those rows stay pending until then.
     - Listed in ``signoff/pending`` under ``extracted-core``.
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
       is 67.1 deg, 7.8 deg under slow_cold, so the case holds in direction
       but the row is met. The second shows the input pair saturating when
       fully steered, which is not mended yet (design notes).
     - ``tools/spicerun`` with the loop, startup and function benches and a
       block bench of each block at both crossings. Loop: at least 102.4 dB and 67.1 deg.
       Function: 70.0 and 92.0 uV, 6.52 and 7.61 us, VCE at most 0.860 V.
       Still open under ``crossed-corners`` in ``signoff/pending``.
