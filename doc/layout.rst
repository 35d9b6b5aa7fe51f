Layout of the input stage
=========================

The drawn core is the cell ``input_stage`` of ``spice/input_stage.sp``. It is
drawn by one Magic script, ``layout/input_stage.tcl``, from the kit's devices:
sg13_hv MOS and rppd from Magic's IHP generators, and npn13G2 from the kit's
cell in ``sg13g2_pr.gds``, read after ``gds readonly true``. The cell is
202.9 um wide and 169.4 um high (34,384 um2), with its lower left corner at
the origin. Its GDS is written to ``build/layout/input_stage.gds`` and is not
committed.

.. image:: plots/input_stage_layout.png
   :width: 600

The input pair and its replica diodes fill the upper left. Below them lie a
short channel of Metal5 buses and four rows of MOS devices. The top resistors
stand under the right end of the pair array, and the trim strings stand in
four columns on the right.

The two sides of every matched group of devices share their centroid
exactly, on the 5 nm grid, and the two trim strings come within 0.03 um. The
script checks the MOS groups and stops with an error if one is off, and
``make rules`` measures every group on the GDS
(``tools/rules/measure_placement.py``).

.. list-table::
   :header-rows: 1

   * - Group
     - Devices a side
     - Centroid of side N minus side P
   * - input pair
     - 48 npn13G2
     - 0 in both axes
   * - top resistors
     - 2 rppd halves
     - 0 in both axes
   * - cascodes
     - 13 units
     - 0 in both axes
   * - bleeds
     - 2 units
     - 0 in both axes
   * - clamps
     - 2 units
     - 0 in both axes
   * - tail and tail replica sink
     - 12 units in all
     - centred on the cascodes, 0 in both axes
   * - trim strings
     - 31 segments
     - 0.029 um across the columns, 0 along them

The strings cannot share their centroid exactly, because the first two
columns hold 16 segments and the last two 15 longer ones, so their areas
differ by 0.1 %.

Input pair
----------

The 48 npn13G2 of each side form an 8 by 12 checkerboard, which puts the
centroid of both sides at the centre of the array in both axes. A ring of
npn13G2 surrounds the checkerboard, so every pair device has neighbours of
the same kind. The 20 replica diodes sit in the top and bottom rows of the
ring, ten in each, placed point-symmetric about the centre. The other 24
ring devices are dummies with collector, base and emitter shorted in Metal1
and tied to vss. The pitch is 7.6 um across and 7.8 um up.

Each device is its own instance, so Magic's netlist keeps 140 npn13G2
(48 + 48 + 20, and 24 dummies that LVS drops). ``make extract`` leaves the
dummies, whose terminals all lie on vss, out of the simulated netlist as
well, because an npn13G2 held off stalls ngspice's operating point (design
notes). The collector is taken up and the base down in Metal1 to six Metal3
tracks in the channel between rows (vss, cn, inn, inp, cp, replica). The two
sides exchange their tracks from one channel to the next, so the collector
and base wiring of the two sides is the same on average. The emitters reach
Metal2 columns between the device columns, which join above and below the
array into the tail. The tracks end on Metal4 risers at the left edge of the
array. The risers of vss, cn, cp, replica and tail go down to the bus
channel, and those of inn and inp end just below the array, where they carry
their port labels.

The kit's npn13G2 cell has a substrate ring without contacts. Contacts are
added on both sides of every ring and bridged in Metal1 to the next device
and to a contacted substrate ring around the array, which meets Magic's LU.d.
Metal1 over the collector and base contact bars is widened to 0.05 um
enclosure (CntB.h1).

MOS rows
--------

Every matched MOS device is split into equal units, each a separate device
from the generator. LVS merges the parallel units back into the schematic's
devices, and Magic's netlist lists every finger on its own, as it did for the
multi-finger devices before.

.. list-table::
   :header-rows: 1

   * - Instance
     - Drawn as
     - Schematic
   * - xmclampn1, xmclampn2, xmclampp1, xmclampp2
     - 1 unit of 2 um / 1 um each
     - w=2u l=1u each
   * - xmbn, xmbp
     - 2 units of 2 um / 20 um
     - w=4u l=20u
   * - xmcn, xmcp
     - 13 units of 2 um / 0.5 um
     - w=26u l=0.5u ng=13
   * - xmtail
     - 10 units of 2 um / 2 um
     - w=20u l=2u ng=10
   * - xmtailrep
     - 2 units of 2 um / 2 um
     - w=4u l=2u ng=2
   * - xmrep
     - 5 fingers of 2 um / 0.5 um
     - w=10u l=0.5u ng=5
   * - xmboot
     - 2 fingers of 4 um / 2 um, with an n-well tap
     - w=8u l=2u ng=2

The four rows are centred on one vertical line at x = 44.5 um. Each unit sits
in a slot, a whole or half multiple of the row's pitch from that line.

.. list-table::
   :header-rows: 1

   * - Row
     - Centre y
     - Pitch
     - Units and their slots
   * - bleed
     - 13.0 um
     - 22.2 um
     - xmbn at -1.5 and +1.5, xmbp at -0.5 and +0.5
   * - lower tail
     - 24.0 um
     - 3.6 um
     - tail half 1 at -3, -1 and +3, half 2 at -2 and +1, tail replica sink
       at +2, xmboot at -10
   * - cascode
     - 36.0 um
     - 2.4 um
     - xmcn at +2, +4, +6, +7, +9, +11, +13, -3, -5, -8, -10, -12 and -14,
       xmcp at the same slots with the opposite sign, xmrep at 0, xmclampp at
       -15.5 and +15.5, xmclampn at -17 and +17
   * - upper tail
     - 48.0 um
     - 3.6 um
     - tail half 1 at -1 and +2, half 2 at -3, +1 and +3, tail replica sink
       at -2

The bleeds and clamps of each side are mirrored about the centre line. The
cascodes have an odd number of units a side, so side P takes slot -k wherever
side N takes +k, and the slots of side N are chosen so that they sum to zero.
The replica MOS takes the centre slot of the cascode row. The two tail rows
lie 12 um below and above the cascode row, and the upper row repeats the
slots of the lower one with the opposite sign and the halves exchanged, so
the 12 units of the tail and its replica sink, which LVS merges into one
device, are centred on the cascodes. The bootstrap PMOS stands at the west
end of the lower tail row, in its own n-well.

Every drain and source rises or falls in Metal2 to a Metal3 track above or
below its row. A gate joins the row's Metal1 gate line (gate in the cascode
row, nbias in the others) or drops to a track of its own (tp0 and tn0 for the
clamps). Sources on vss drop to a contacted substrate strip below their row,
and the replica MOS has its drain joined to the gate line in Metal1. The
track of dn runs above the cascode row and that of dp below it, each between
the row and a collector track, so both load nodes have the same neighbours.

Metal4 rises join the tracks to the buses under the array (cn, cp, tail and
replica). One more rise joins the bootstrap drain to the gate track, and one
over the outer right bleed joins the three nbias gate lines. tp0, tn0 and vdd
arrive from the top resistors on three rises at the east end of the rows, and
a fourth there joins the substrate strips to the vss bus and to the vss rail
at the foot of the cell. The farthest N+ area lies 7.0 um from a contacted
substrate tie, within the 20 um of LU.b.

Top resistors and trim strings
------------------------------

Each top resistor (RT) is drawn as two halves of 2 um by 77.115 um in series.
The six resistors of the row, at 4 um pitch, are a dummy, N, P, P, N and a
dummy, so the halves of each side lie at equal distances from the middle and
both sides share their centroid. vdd enters the left half of each side at its
foot, the halves of a side are joined at the top, and tn0 and tp0 leave the
right halves at their feet, so the current runs up one half and down the
other on both sides. A half is 77.115 um, so that the two halves with their
four contact ends make 20 kOhm at typ. The schematic has the same two halves a
side (xrtop_n1 and xrtop_n2), and their midpoints carry the labels tn_mid and
tp_mid, so that the extracted core keeps the names and the benches' node
guesses reach them.

Both joins at the top are straps of Metal1, Metal2 and Metal3 with cut arrays
over the heads. Side P's strap runs straight across its two heads. Side N's
strap rises over its own heads and crosses above side P's, up to the
substrate ring of the pair array. At the feet, one strap of Metal1 and Metal2
joins the two left halves, and vdd reaches its middle from the east riser
through a Metal3 strap and 2 x 2 cut arrays. Side N's strap to t0 runs under
the east dummy to the foot of the first string column, and side P's runs below
it to the foot of the second.

The 62 segments (20 um wide) stand in four columns at 21 um pitch, in the
order n, p, p, n. Segments 0 to 15 rise in the first two columns from the
feet of the top resistors, and segments 16 to 30 fall in the last two from
the same top, so segment k of side N stands beside segment k of side P at the
same height. The segments of a column stand head to head, their implant edges
0.64 um apart, and the two heads of a tap are joined by a plate of Metal1 and
Metal2 as wide as the heads, with a row of Via1 cuts across the gap beside
the generator's own cuts. At the top, side P crosses from its second column
to its third in Metal1 to Metal3, and side N rises in its first and fourth
columns and crosses above side P's plate in the same metals. The sense ends
tn31 and tp31, at the feet of the last two columns, are plates of Metal1 to
Metal3 as well, because at code 31 the collector current leaves through the
port that the second stage senses.

Every tap from tn1 to tn30 and tp1 to tp30 is labelled on a Metal3 pad at the
middle of its plate, over a 2 x 2 Via2 array. tn0, tp0, tn16, tp16, tn31 and
tp31 are labelled on the Metal3 of their straps and plates. The extracted
capacitances of tn_k and tp_k agree within 0.04 fF for every k but 0 and 16,
where the straps differ (43.0 and 48.6 fF at t0, 46.7 and 25.3 fF at t16). The
top taps tn0 and tp0 also feed the gates of the drain clamps.

The dummies of the top resistor row are shorted across their bodies in Metal2
and tied to the Metal5 vss rail, and LVS drops them. The string columns have
no dummies. Along a column every head faces another head except at the ends
of the columns, where side N and side P end alike. Across the columns side N
holds the two outer columns, whose outer edges face the top-resistor row and
open field, while both edges of side P's columns face segments. The rppd
model has no term for this, so no bench shows its effect.

Magic writes rppd without EXTBlock (111/0). The script writes a small GDS with
one EXTBlock rectangle for each resistor size, reads it after ``gds readonly
true``, and places one over every resistor, so the marker goes into the GDS as
drawn.

Wiring of the load path
-----------------------

The extraction carries capacitance only, so the resistance of the wiring in
the collector loads is measured on the GDS by
``tools/rules/measure_wiring.py`` with KLayout's resistance extraction (square
counting), at the kit's typical values (0.110 Ohm/sq on Metal1, 0.088 on
Metal2 to Metal5, 9 Ohm a cut) and high-end values (0.135, 0.103 and 20 Ohm).
The contacts are left out, because the rppd model holds their resistance. For
every load-path net (vdd, tn_mid, tp_mid and every tap) the current of each
rppd head is spread evenly over its contacts, and the net is reduced to a star
from its label to its heads. The branches toward two heads join two segments
in series. The common branch of a tap leads to its switch, where the cascode
absorbs it, and the common branch of vdd carries the current of both sides
alike.

The wiring of a step is the branch of tap k toward segment k plus the branch
of tap k+1 toward segment k, the wiring in series with segment k between two
tap points. A step is VT ln(1 + (segment + wiring) / load), so this wiring
enlarges the step by its share of the segment. The top path of a side is the
vdd branch, both branches of its midpoint and the branch of t0 toward the top
resistor. Its difference between the sides adds offset (1.3 uV an Ohm at
27 C) and drift.

.. list-table:: Wiring of the load path, ``signoff run signoff/input_stage.toml``
   :header-rows: 1

   * - Figure
     - Typical
     - High-end
     - Budget (own row)
   * - Step wiring inside a column
     - under 1 mOhm, 0.005 Ohm by hand
     - under 1 mOhm
     - 1 % of the segment, 2 % at high-end values
   * - Step wiring at side N's turn, steps 15 and 16
     - 0.331 Ohm (0.37 %)
     - 0.405 Ohm (0.46 %)
     -
   * - Step wiring at side P's turn
     - 0.096 Ohm (0.11 %)
     - 0.131 Ohm (0.15 %)
     -
   * - Step wiring of step 0, side N and side P
     - 0.173 and 0.055 Ohm
     - 0.305 and 0.100 Ohm
     -
   * - Step wiring of step 30 (sense end)
     - 0.243 Ohm (0.26 %)
     - 0.455 Ohm (0.48 %)
     -
   * - Top path, side N and side P
     - 1.815 and 1.711 Ohm
     -
     - 1 Ohm apart
   * - Largest step wiring (step_wiring, step_wiring_high)
     - 0.37 %
     - 0.48 %
     - 1 % and 2 %
   * - Top paths apart (top_wiring_difference)
     - 0.104 Ohm
     -
     - 1 Ohm

Square counting takes a port inside a plate as joined to it at no cost, so a
join as wide as its heads reads under 1 mOhm, where the current crosses about
1.3 um of Metal1 and Metal2 20 um wide (about 0.005 Ohm by hand). The tcltest
case ``plate-join`` shows this on a drawn case and is a listed miss in
``tests/misses``. Straps and lines read their squares and cuts within a few
percent, as the other cases of ``tests/wiring.test`` show.

``make extract`` writes the branches to ``build/layout/input_stage.wiring``,
and ``tools/core_netlist.tcl`` puts every branch of 1 mOhm or more in series
with its rppd terminal (16 resistors on the core), with a temperature
coefficient of 3,300 ppm/K, which is assumed because the kit gives none. Every
sign-off bench therefore simulates the core with its load wiring, and the
wiring bench fails unless the simulated netlist carries every branch that it
measures. The planted fault ``tests/faults/narrow_join.patch`` draws every join
inside a column as a strap 0.8 um wide at the column's edge. It passes Magic's
DRC and LVS, and the wiring row fails it with 2.0 Ohm (2.4 %) beside each
segment.

Placement measure
-----------------

The matched groups of the core are measured on the GDS by
``tools/rules/measure_placement.py``, which ``make rules`` runs after the rule
script and ``make placement`` runs alone. The script extracts devices and nets
with KLayout after the kit's LVS derivations (npn13G2 by its emitter window,
MOS one gate finger at a time, rppd by its body) and names each net by the
label that the top cell carries on its metal. Every group is found by its
nets, and its centroid is the area-weighted centroid of its emitters, gates
or bodies.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Judged
   * - pair
     - npn13G2 on cn, inn, tail against cp, inp, tail
     - side n minus side p
   * - replica
     - npn13G2 on replica, replica, tail
     - about the pair's centre
   * - top
     - rppd from vdd to tn0 and to tp0, halves included
     - side n minus side p
   * - cascodes, bleeds, clamps
     - MOS by drain, gate and source
     - side n minus side p
   * - tail
     - every finger between tail and vss with its gate on nbias
     - about the cascodes' centre
   * - strings
     - segments between tn_k and tn_k+1, tp_k and tp_k+1
     - side n minus side p, at most 0.29 um
   * - order
     - n_k and p_k for every k
     - each segment beside its partner
   * - dummies
     - every npn13G2 and rppd outside the groups
     - every terminal on vss

A group drawn symmetric on the 5 nm grid shows no offset, so an offset of one
grid step (5 nm) in either axis fails, and both sides must hold the same device
area. The tail halves and the tail replica sink share their nets, and LVS
merges them, so they are judged as one group about the middle of the cascodes.
Two segments are beside each other when they face across a gap no wider than
either body with no other resistor in it.

The strings cannot share a centroid exactly. The first two columns hold 16
segments and the last two 15, which grow by 0.42 % each, so the areas of the
two halves differ and leave 0.029 um across the columns. One pair of segments
in exchanged columns would move side N by 1.35 um, and the bound of 0.29 um is
a fifth of that.

The script prints a PASS or FAIL line for every group with its offsets in both
axes. It exits with 1 on a failure, including a net that carries two labels,
and with 2 when it cannot measure: a missing or unreadable file, a label that
is missing or lies off its metal, or a group with no device. On the core every
group passes with no offset, and the strings at +0.029 um across the columns.
The planted fault ``tests/faults/column_pattern.patch`` draws the pair in
columns, one side a column. It passes both DRC runs and LVS, and the measure
fails it with the two sides' centroids 7.6 um apart.

``make rules`` then runs the kit's antenna deck (``run_drc.py --antenna_only``)
on one thread through ``tools/rules/run_antenna.py`` in ``build/rules/antenna``,
and fails on any violation or on a result database that is missing or
unreadable. The core has no violation of its 31 rules.

The kit's density deck is not run on the core. Its rules bound the coverage of
the whole chip (Metal1 to Metal5 between 35 and 60 %, GatPoly at least 15 %,
Activ 35 to 55 %) and of 800 by 800 um windows after fill, and the core is an
unfilled block smaller than one window, so its density can only be judged in
the filled chip.

Ports and probed nets
---------------------

Every port is labelled on metal in the top cell, under the schematic's
name. The inner nets cn, cp, tail, gate and replica are labelled as well, so
the extracted netlist keeps their names for probes such as
``v(xamp.xcore.cn)``.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Place
   * - vdd, dn, dp
     - Metal3
     - west end of the track at the cascode row
   * - vss
     - Metal5
     - east end of the rail under the top resistors
   * - inp, inn
     - Metal4
     - foot of the riser below the array
   * - nbias
     - Metal4
     - rise over the outer right bleed
   * - pbias
     - Metal2
     - gate stub of the bootstrap PMOS
   * - tn0 to tn31, tp0 to tp31
     - Metal3
     - pad or strap on the join of the tap's heads (section Top resistors
       and trim strings)
   * - cn, cp, tail, replica
     - Metal5
     - west end of the bus
   * - gate
     - Metal3
     - west end of the track at the cascode row

Extracted wiring capacitance, from ``make extract``, in fF:

.. list-table::
   :header-rows: 1

   * - cn
     - cp
     - inn
     - inp
     - dn
     - dp
     - tail
     - gate
     - tn0
     - tp0
   * - 240.4
     - 238.7
     - 224.7
     - 224.8
     - 20.5
     - 20.0
     - 281.2
     - 34.5
     - 43.0
     - 48.6

Building and checking
---------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``make layout``
     - runs the script and then Magic's full DRC on the GDS
       (``layout/drc.tcl``), and fails on any error
   * - ``signoff run signoff/input_stage.toml --only drawn``
     - DRC with the kit's KLayout deck, LVS and extraction
   * - ``signoff extract signoff/input_stage.toml input_stage``
     - writes ``build/extracted/input_stage.spice``
   * - ``make extract``
     - writes ``build/layout/input_stage.extracted.spice``, the netlist that
       both sign-off configurations simulate (``tools/core_netlist.tcl``:
       ``selft=0`` on every npn13G2, devices on one net left out, the clamp
       units named as in the schematic, the load wiring that
       ``tools/rules/measure_wiring.py`` measures in series with the rppd)
   * - ``make rules``
     - LU.b, the wide-metal spacing rules, the placement of the matched
       groups and the kit's antenna deck
   * - ``signoff run signoff/input_stage.toml``
     - the above with the rows of the core alone: the first-stage load pole
       and the wiring of the load path, and the layout faults
   * - ``klayout -zz -r tools/plot_layout.py -rd gds=build/layout/input_stage.gds -rd png=doc/plots/input_stage_layout.png``
     - draws the picture above

Both DRC runs report no error, and LVS matches 194 devices and 72 ports. The
netlist gives the hv MOS its width as the total of all fingers, and the
script draws each unit at the finger width. Magic reports the rppd lengths
to 10 nm, so segments of 6.175 um, for example, extract at 6.18 um, and the
halves of RT at 77.12 um, well inside the 1 % that LVS allows.

The planted fault ``tests/faults/dummy_on_collector.patch`` takes the
collectors of the ring dummies to the cn track. The dummies' terminals are
shorted, so cn is shorted to vss and LVS fails, while both DRC runs still
pass. ``clamp_own_string.patch`` and ``bleed_twice.patch`` change the unit
table of the script together with the schematic, so the core still matches
its layout.
