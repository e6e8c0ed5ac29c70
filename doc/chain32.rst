Routed block chain32
====================

chain32 is a small block placed and routed with every row cell of the library.
It shows that the cells abut in rows, that the router reaches their pins, and
that VVSS stays one net from the gated cells to the footers. A chain of 32
gated stages runs from the port ``in``, three inv_x1 and one buf_x4 eight times
over, so its end equals ``in``. The chain's end passes iso_x1, whose enable is
the port ``iso_n``, and an aobuf_x4 to the port ``out``, so the always-on
output holds 0 while ``iso_n`` is low, whatever level the gated chain sits at.
The four footers foot_x2, foot_x4, foot_x8 and foot_x16 sit side by side in
one row, and their gates are the net VG, which modesel4 drives from the bias
ports and from the mode selects, each buffered by an aobuf_x4. Two spare
inv_x1 have their inputs tied off by a tie cell. Taps and fill cells complete
the rows.

The netlist is blocks/chain32/chain32.v. ``make block`` runs the OpenROAD
script blocks/chain32/flow.tcl on the cells just built (their LEF from
build/lef/ and the tt_085C_1v80 Liberty file) and writes
build/chain32/chain32.odb and chain32.def. blocks/chain32/merge.py then reads
the DEF with KLayout, takes each cell's layout from build/gds/ and writes
build/chain32/chain32.gds. Plain ``make`` builds the block after the cells, and
``make check`` judges it with the sign-off run.

.. image:: chain32.png
   :alt: routed layout of chain32, footer row at the bottom

The drawing is made by ``make picture`` (blocks/chain32/picture.py, KLayout
in batch) from build/chain32/chain32.gds. It shows the wells, diffusion, poly,
li1 and the five metals, with the footers at the left end of the bottom row
and the signal pins on the lower edge.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - port
     - direction
     - use
   * - in
     - input
     - chain input
   * - out
     - output
     - chain output, equal to in while iso_n is high, and 0 while it is low
   * - iso_n
     - input
     - isolation enable of out, low isolates
   * - s1, s0
     - input
     - mode select of modesel4, through aobuf_x4
   * - v1, v2
     - input
     - bias levels of the Dream and Sleep modes, to modesel4
   * - VPWR, VSS
     - inout
     - supplies, pins on the met5 straps

VVSS is internal to the block. The netlist connects no supply pin. The flow ties
the VPWR, VSS and VVSS pins of every cell to the nets of the same names by
global connection, because the Liberty leaves VVSS out of the always-on and
physical cells, whose LEF still declares it.

Floorplan
---------

The die is 64.86 by 32.64 um. The core starts at (4.60, 5.44) and holds four
rows of 121 dfcore sites, 55.66 by 21.76 um. Its lower edge must lie on a
multiple of the row height, because initialize_floorplan starts rows only there.
With the lower edge at 5.00 um and the same height, it made three rows. The
signal pins are placed on met3 and met4 at the die edge, in the margin between
core and die.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - row
     - y (um)
     - flip
     - contents
   * - ROW_0
     - 5.44
     - N
     - taps, the footers from site 1 (foot_x16, foot_x8, foot_x4, foot_x2,
       41 sites), placed cells and fill
   * - ROW_1
     - 10.88
     - FS
     - taps, placed cells and fill
   * - ROW_2
     - 16.32
     - N
     - taps, placed cells and fill
   * - ROW_3
     - 21.76
     - FS
     - taps, placed cells and fill

Taps
~~~~

The flow places a tap on sites 0, 60 and 120 of every row before any other
cell, so tap centres lie 27.6 um apart and no point of a row is farther than
13.8 um from a tap (the latch-up rule of the cell template). OpenROAD's tapcell
is not used, because it staggers the taps of inner rows and drops a tap whose
site is taken without a message (design review, row R5). The footers are
packed between the taps from the bottom row up, widest first, each into the
first gap with room for it. chain32's four footers fill 41 of the 59 sites of
the first gap of the bottom row, and the flow stops if a footer fits in no
gap. After the taps are placed, and again before the database is written, the
flow checks that every row has a tap at each end and that no two neighbouring
tap centres lie more than 27.6 um apart. It stops on any row that fails.

Supplies
--------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - layer
     - shapes
   * - met1
     - rails on the cells' own rails, 0.96 um wide, from pdngen
   * - met4
     - VSS and VPWR straps from pdngen, 1.6 um wide and 1.0 um apart, a pair
       every 27.6 um with the first VSS strap centred 20.0 um from the core's
       left edge. VVSS straps from the flow, 1.2 um wide, halfway between
       the pairs (x = 12.1 and 39.7 um).
   * - met5
     - VSS and VPWR straps from pdngen, 1.6 um wide, a pair every 10.88 um,
       which carry the block's supply pins
   * - met3
     - a VVSS strap 0.40 um high along the track of the footer row, over all
       four footers, and the VVSS pads of the via stacks
   * - met2
     - the VVSS track of every cell, continuous along each row once the row
       is filled

VVSS is a ground in the cells' LEF, so the voltage domain names VPWR and VSS
as its nets and pdngen leaves VVSS alone. Global connection ties VVSS only in
the netlist. In the layout each row's track is a piece of its own until the
flow joins the tracks. The flow draws the VVSS straps as special wires with a
via stack (via2, a 0.70 by 0.40 um met3 pad and via3) on the track of every row
they cross. Over the footers it lands a via2 on every drain column, from the
met3 strap, which the VVSS strap above the footers joins through its own stack.
The design review asks for a landing at least every five drain columns.
Where two via2 cuts would lie closer than 0.4 um, only the first is drawn,
because two such cuts merge into one cut longer than via2 allows (KLayout's
via2.1a_b).

detailed_route checks its own wires against the shapes already in the
database, but not those shapes against each other. A VVSS strap drawn too close
to a pdngen strap would therefore be found only by the sign-off DRC, as was
reported when this flow was first tried (a met4.2 error at 0.27 um, not
reproduced here). The straps are placed from pdngen's own offset and pitch, and the flow stops if any VVSS shape on
met2, met3 or met4 lies within 0.5 um of a VPWR or VSS shape on the same
layer.

Placement and routing
---------------------

The nets v1, v2 and VG carry dont_touch. Global placement runs at a target
density of 0.5 and is followed by detailed placement. After placement the flow
lists every pin on v1, v2 and VG and every analog pin of modesel4 (V1, V2, VG)
and of the footers (G). It stops unless each analog pin is on its own net and
no other pin is on these nets, so a buffer or an inverter pair on VG stops the
flow (design review B2).

repair_design then runs with the wire resistance and capacitance of met2. The
flow knows no power domains, so a buffer that repair inserted could be a gated
buf_x4 on an always-on net. It therefore stops if repair_design inserts any
cell, and names it (unit test chain32_flow_repair_inserts, an inverter driving
forty inputs). In chain32 repair inserts none. The analog check runs again
after repair and before the database is written.

Fill cells then take every free site, and global connection runs again for
their supply pins. Signal routing uses met1 to met4, and li1 serves only for
pin access. The VVSS track blocks met2 across every row, so the router crosses
rows on met4. The flow stops if TritonRoute leaves a violation. It writes the
database and the DEF first, so that the violations can be read.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - die area
     - 2117.0 um²
   * - core area
     - 1211.2 um²
   * - cell area without fill (26 inv_x1, 8 buf_x4, 3 aobuf_x4, iso_x1, tie,
       modesel4, four footers, 12 taps)
     - 533.0 um²
   * - utilisation of the core
     - 44.0 %
   * - fill cells
     - 271
   * - signal wire length
     - 238.4 um
   * - TritonRoute violations after the last iteration
     - 0 (11 in the first)
   * - flow time, OpenROAD alone
     - 5.4 s
   * - ``make block`` after a change of the flow, flow and GDS merge
     - 6.0 s
   * - routed check, ``signoff run signoff/deepfooter.toml --only routed``
     - 6 s

The areas, counts, wire length and violation count are printed by
``openroad -no_init -python -exit blocks/chain32/report.py`` from
build/chain32/chain32.odb after ``make block``. The violations of the first
iteration and the flow time are from build/chain32/flow.log of the same run,
with OpenROAD 26Q2 on one thread, on a machine of eight cores that other jobs
shared.

Sign-off
--------

The routed check of ``signoff run`` reads the database and the merged GDS. It
requires every row cell of the library to be placed in the block as now drawn,
runs the KLayout and Magic DRC decks on the GDS, and matches the layout against
a schematic built from the database and the cells' schematics. A trial of the
flow without fill failed both DRC decks (nwell.1 and nwell.2a among others)
and LVS, where the n-well and the VVSS track broke at every gap. The fault
split_vvss leaves the VVSS straps out of the flow, and the routed check's LVS
then finds VVSS in four pieces, one for each row.

Its timing, antennas and density are not checked.
