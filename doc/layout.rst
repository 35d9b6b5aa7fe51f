Layout of the input stage
=========================

The drawn core is the cell ``input_stage`` of ``spice/input_stage.sp``. It is
drawn by one Magic script, ``layout/input_stage.tcl``, from the kit's devices:
sg13_hv MOS and rppd from Magic's IHP generators, and npn13G2 from the kit's
cell in ``sg13g2_pr.gds``, read after ``gds readonly true``. The cell is
203.3 um wide and 169.4 um high (34,450 um2), with its lower left corner at
the origin. Its GDS is written to ``build/layout/input_stage.gds`` and is not
committed.

.. image:: plots/input_stage_layout.png
   :width: 600

The input pair and its replica diodes fill the upper left. Below them lie a
short channel of Metal5 buses and four rows of MOS devices. The top resistors
stand under the right end of the pair array, and the trim strings take the
whole height on the right.

The two sides of every matched group of devices share their centroid
exactly, on the 5 nm grid, and the two trim strings come within 0.15 um. The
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
     - 0 across the columns, 0.15 um along them

The strings cannot share their centroid exactly, because segment n_k lies one
slot before p_k along its column. The columns run up and down in turn, so
these offsets cancel column by column except for the unequal lengths of the
columns.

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
foot, the halves of a side are joined at the top (side P in Metal2, side N
over it in Metal3), and tn0 and tp0 leave the right halves at their feet, so
the current runs up one half and down the other on both sides. A half is
77.115 um, so that the two halves with their four contact ends make 20 kOhm
at typ. The schematic has the same two halves a side (xrtop_n1 and xrtop_n2),
and their midpoints carry the labels tn_mid and tp_mid, so that the extracted
core keeps the names and the benches' node guesses reach them.

The 62 segments (20 um wide) are interleaved segment by segment, n0, p0, n1,
p1 and so on, in four columns of eight pairs (seven in the last) at 21 um
pitch, with dummies at both ends of every column and two more at the foot of
the last. The first column runs up from its foot beside the top resistors,
and the columns run up and down in turn, so a string passes from one column
to the next at the top or the bottom. The slot pitch is 9.0 um.

The tap lines run in Metal3 over the segments and reach the contact bars
through Via2, those of side N 9.5 um left of a column's middle and those of
side P 9.5 um right of it, so the wires of the two sides mirror each other.
At a turn the lines of both sides reach the same far level and cross to the
next column in Metal4, so both carry the same metal. The extracted
capacitances of tn_k and tp_k agree within 0.07 fF for k from 1 to 31. The top
taps tn0 and tp0 (32.1 and 32.3 fF) also feed the gates of the drain clamps.

Every dummy is shorted across its body in Metal2 and tied to vss, and LVS
drops it. The end dummies of the columns lie under two Metal5 vss rails,
which join at the east edge, and the dummies of the top resistors reach the
lower rail. Magic writes rppd without EXTBlock (111/0). The script writes a
small GDS with one EXTBlock rectangle for each resistor size, reads it after
``gds readonly true``, and places one over every resistor, so the marker
goes into the GDS as drawn.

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
     - n0, p0, n1 and on to p30
     - each segment beside the next
   * - dummies
     - every npn13G2 and rppd outside the groups
     - every terminal on vss

A group drawn symmetric on the 5 nm grid shows no offset, so an offset of one
grid step (5 nm) in either axis fails, and both sides must hold the same device
area. The tail halves and the tail replica sink share their nets, and LVS
merges them, so they are judged as one group about the middle of the cascodes.
Two segments are beside each other when they face across a gap no wider than
either body with no other resistor in it.

The strings cannot share a centroid exactly. Segment n_k lies one slot pitch
(9 um) before p_k along the string, and the columns run down and up in turn,
so these steps cancel except for the unequal column lengths (8, 8, 8 and 7
pairs of segments that grow by 0.42 % each), which leave 0.148 um along the
columns. The bound of 0.29 um is one slot pitch over the 31 pairs, the offset
that a single pair left uncancelled would give.

The script prints a PASS or FAIL line for every group with its offsets in both
axes. It exits with 1 on a failure, including a net that carries two labels,
and with 2 when it cannot measure: a missing or unreadable file, a label that
is missing or lies off its metal, or a group with no device. On the core every
group passes with no offset, and the strings at -0.148 um along the columns.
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
     - rail at the east edge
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
     - tap line at its first contact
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
     - 279.1
     - 34.5
     - 32.1
     - 32.3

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
       units named as in the schematic)
   * - ``make rules``
     - LU.b, the wide-metal spacing rules, the placement of the matched
       groups and the kit's antenna deck
   * - ``klayout -zz -r tools/plot_layout.py -rd gds=build/layout/input_stage.gds -rd png=doc/plots/input_stage_layout.png``
     - draws the picture above

Both DRC runs report no error, and LVS matches 190 devices and 72 ports. The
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
