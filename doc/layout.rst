Layout of the input stage
=========================

The drawn core is the cell ``input_stage`` of ``spice/input_stage.sp``. It is
drawn by one Magic script, ``layout/input_stage.tcl``, from the kit's devices:
sg13_hv MOS and rppd from Magic's IHP generators, and npn13G2 from the kit's
cell in ``sg13g2_pr.gds``, read after ``gds readonly true``. The cell is
245.8 um wide and 212.0 um high, with its lower left corner at the origin.
Its GDS is written to ``build/layout/input_stage.gds`` and is not committed.

.. image:: plots/input_stage_layout.png
   :width: 600

The input pair and its replica diodes are on the left, above a channel of
horizontal Metal5 buses. The row of MOS devices lies below the channel, and
the top resistors and the trim strings lie to the right of the pair.

Input pair
----------

The 48 npn13G2 of each side form an 8 by 12 checkerboard, which puts the
centroid of both sides at the centre of the array in both axes. A ring of
npn13G2 surrounds the checkerboard, so every pair device has neighbours of
the same kind. The 20 replica diodes sit in the top and bottom rows of the
ring, ten in each, placed point-symmetric about the centre. The other 24
ring devices are dummies with collector, base and emitter shorted in Metal1
and tied to vss. The pitch is 7.6 um across and 7.8 um up.

Each device is its own instance, so Magic's netlist keeps 140
npn13G2 (48 + 48 + 20, and 24 dummies that LVS drops). ``make extract``
leaves the dummies, whose terminals all lie on vss, out of the simulated
netlist as well, because an npn13G2 held off stalls ngspice's operating
point (design notes). The collector is
taken up and the base down in Metal1 to six Metal3 tracks in the channel
between rows (vss, cn, inn, inp, cp, replica). The two sides exchange their
tracks from one channel to the next, so the collector and base wiring of
the two sides is the same on average. The buses and risers of the two sides
have neighbours of the same kind for the same reason. The emitters reach
Metal2 columns between the device columns, which join above and below the
array into the tail. The tracks end on Metal4 risers at the left edge of the
array.

The kit's npn13G2 cell has a substrate ring without contacts. Contacts are
added on both sides of every ring and bridged in Metal1 to the next device
and to a contacted substrate ring around the array, which meets Magic's LU.d.
Metal1 over the collector and base contact bars is widened to 0.05 um
enclosure (CntB.h1).

MOS row
-------

The MOS devices stand in one row, from the ends towards the middle:

.. list-table::
   :header-rows: 1

   * - Instance
     - Drawn as
     - Schematic
   * - xmclampn, xmclampp
     - 4 um / 1 um, 1 finger
     - w=4u l=1u
   * - xmbn, xmbp
     - 4 um / 20 um, 1 finger
     - w=4u l=20u
   * - xmcn, xmcp
     - 13 fingers of 2 um / 0.5 um
     - w=26u l=0.5u ng=13
   * - xmtail
     - two halves of 5 fingers of 2 um / 2 um
     - w=20u l=2u ng=10
   * - xmrep
     - 5 fingers of 2 um / 0.5 um
     - w=10u l=0.5u ng=5
   * - xmboot
     - 2 fingers of 4 um / 2 um, with an n-well tap
     - w=8u l=2u ng=2
   * - xmtailrep
     - 2 fingers of 2 um / 2 um
     - w=4u l=2u ng=2

The clamps, bleeds, cascodes and tail halves are mirrored pairs about the
middle of the row, where the replica MOS, the bootstrap PMOS and the tail
replica sink are placed. The two tail halves are parallel in the layout, and
LVS merges them into the schematic's xmtail. Drains and sources are strapped
in Metal3 and the gates in Metal1, and every terminal rises in Metal4 to its
bus. The vdd and vss terminals of the row drop instead to two rails of their
own below the row, which join the supply buses at both ends of the cell, so
no Metal4 stub from the row crosses the supply buses. A contacted substrate
strip runs under the row, at most 9 um from any NMOS, within the 20 um of
LU.b.

Top resistors and trim strings
------------------------------

The two top resistors (RT, 2 um by 154.5 um) stand side by side between two
dummies of the same size. The 62 segments (20 um wide) are interleaved
segment by segment, n0, p0, n1, p1 and so on, in four columns of eight pairs
(seven in the last) with dummies at both ends of every column. The columns run down and up in turn, so a string
passes from one column to the next at the bottom or the top. Every dummy is
shorted across its body in Metal2 and tied to vss, and LVS drops it.

The taps of side N leave each segment to the left and those of side P to the
right, on Metal2 lines that mirror each other, and cross between columns in
Metal3. The extracted capacitances of tn_k and tp_k agree within 0.2 fF
for k from 1 to 31. The top taps differ by 2.8 fF (67.3 fF on tn0, 70.1 fF on
tp0), because the wire from RT of side P to the right of the first column is
about 28 um longer in Metal3. Every tap carries its port label on its Metal2
line. The top taps tn0 and
tp0 also reach their own buses, which feed the gates of the drain clamps.

Magic writes rppd without EXTBlock (111/0). The script writes a small GDS
with one EXTBlock rectangle for each resistor size, reads it after
``gds readonly true``, and places one over every resistor, so the marker
goes into the GDS as drawn.

Ports and probed nets
---------------------

Every port is labelled on metal in the top cell, under the schematic's
name. The inner nets cn, cp, tail, gate and replica are labelled on their
buses too, so the extracted netlist keeps their names for probes such as
``v(xamp.xcore.cn)``.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Place
   * - vdd, vss, inp, inn, nbias, pbias, dn, dp
     - Metal5
     - left end of the bus
   * - tn0 to tn31, tp0 to tp31
     - Metal2
     - tap line beside its segment
   * - cn, cp, tail, gate, replica
     - Metal5
     - left end of the bus

Extracted wiring capacitance, from ``signoff extract``, in fF:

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
   * - 260.5
     - 253.9
     - 273.9
     - 273.4
     - 57.7
     - 58.3
     - 317.4
     - 74.1
     - 67.3
     - 70.1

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
       ``selft=0`` on every npn13G2, devices on one net left out)
   * - ``klayout -zz -r tools/plot_layout.py -rd gds=build/layout/input_stage.gds -rd png=doc/plots/input_stage_layout.png``
     - draws the picture above

Both DRC runs report no error and LVS matches. The netlist gives the hv MOS
its width as the total of all fingers, and the script draws each finger at
that width over ng. Magic reports the rppd lengths to 10 nm, so segments of
6.175 um, for example, extract at 6.18 um, well inside the 1 % that LVS
allows.

The planted fault ``tests/faults/dummy_on_collector.patch`` takes the
collectors of the ring dummies to the cn track. The dummies' terminals are
shorted, so cn is shorted to vss and LVS fails, while both DRC runs still
pass.
