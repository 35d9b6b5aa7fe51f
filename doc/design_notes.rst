Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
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

With ff transistors, wcs passives, 85 C and 3.0 V the input_stage block bench
shows the conducting half of the pair at a VCE of 7 mV once a differential
input of 0.1 V or more steers the whole tail current to it
(``tools/spicerun benches/blocks/input_stage_tb.sp fast_hot_slow_passives``).
The load drop, which is PTAT, doubles to about 1.6 V, so the drain of the
cascode falls below the collector voltage that the bootstrap sets and the
cascode leaves saturation. At the three sign-off corners the smallest VCE in
the same sweep is 0.53 V (fast_hot, 3.6 V) and 0.72 V (slow_cold, -40 C).
In closed loop the pair is fully steered only while the output slews, and
the function bench at that corner still settles and holds its error. A
saturated npn13G2 draws a large base current from the source, though, so the
headroom is to be mended before the corners close. It is listed under
``crossed-corners`` in ``signoff/pending``.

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
