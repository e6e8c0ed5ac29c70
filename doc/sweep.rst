Footer sweep
============

Footers can be generated at any drive that the generator accepts (see the
Footer section of the cell template page). Twenty-two of them, listed in
signoff/sweep.list, are built on every landing and judged by a second sign-off
run with the same checks as the library (drc, abutment, lvs, pex, lef,
original, liberty, logic, rebuilt and spec), and they are routed together in a
block that the routed check judges.

The list reaches every limit and regime of the generator:

- one and two fingers, at the least and the greatest W and L;
- the widest footer that fits between taps at L 0.15, just below 0.26 and at
  1.00 um (54, 48 and 20 fingers);
- W at 0.42 um, at the folded limit of 1.50 um, at 1.75 um and between;
- L at 0.15, 0.25 and 0.26 um, where the fingers stop interleaving, and up to
  1.00 um;
- the footers with which footer DRC once failed (npc.2, where the upper gate
  contacts' NPC stood within 0.27 um of the contact row's band), and
  FINGERS=15 W=0.59 L=1.00, which the width rule once refused.

Each line of the list holds a name, the number of fingers, W and L in um. Each
footer is named ``foot_nN_wW_lL``, with W and L in hundredths of a micron.

Generated files
---------------

gen/sweep.tcl writes every file that names the footers from the list, and
``make sweep`` writes them into build/sweep/. The build and the sign-off run
use these files alone. The committed copies are read only by the rebuilt
check, which compares them with the generated files, and ``make update``
copies the generated files over them.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - generated file
     - committed copy
     - used by
   * - build/sweep/sweep.toml
     - signoff/sweep.toml
     - the sweep's sign-off run
   * - build/sweep/sweep_footer.sp
     - benches/sweep_footer.sp
     - the sweep bench, through the configuration
   * - build/sweep/sweep.v
     - blocks/sweep/sweep.v
     - the routed block's flow
   * - build/sweep/rules.mk
     - none
     - make, for each footer's layout, LEF and schematic

Building and judging
--------------------

::

    make sweep
    signoff run build/sweep/sweep.toml

``make sweep`` builds every footer's layout, LEF and schematic into
build/sweep/, extracts and characterises them, and routes the block.
``make check`` runs both commands. The sweep's Liberty is written into
build/sweep/lib/ and holds the tap, the fill and every footer of the list, so
that the block's flow reads one file.

Changing the list
~~~~~~~~~~~~~~~~~

After a change of signoff/sweep.list, the same two commands build and judge
the footers that the list now holds. The run reports every check on the new
footers, and its rebuilt check fails on the three committed copies, which
still name the old ones. The change is then finished as follows:

#. ``make update``, which copies the generated configuration, deck and
   netlist over the committed ones;
#. ``tclsh doc/sweep_table.tcl >doc/sweep_table.rst`` for the tables of the
   sweep bench;
#. ``signoff run build/sweep/sweep.toml`` again, which must now pass;
#. the list, the three committed copies and the tables are committed
   together.

The floorplan table and the figures of the routed block below describe the
list as committed, and are made again by the commands that they name.

The committed copies must never be built or judged in place of the generated
files. After a change of the list the committed netlist still names the old
footers, so the flow stops on a footer that no build made
(``[ERROR ORD-2013] ... LEF master ... not found``), and the committed
configuration and deck would judge the old footers and leave the new ones
unjudged.

The unit tests sweep_changed_list_reaches_block and
sweep_changed_list_of_two_rows_reaches_block copy the project without its
build, put a list of three footers (one of them not in the committed list) in
its place, and run make for the generated configuration, the deck and the
routed block. They check that the netlist, the deck, the configuration and the
block's DEF name exactly those footers, and that the committed copies are left
as they were.

The block flow makes two rows at least, because its met5 straps (a pair of
1.6 um straps 1.6 um apart, at an offset of 3.0 um) need 7.8 um of core height
and one row gives 5.44 um. Before it did, a list whose footers fit in one row
stopped in pdngen with PDN-0185, which the first of these tests found.

Sweep bench
-----------

The sweep bench, build/sweep/sweep_footer.sp, drives every footer at once.
With the gate at VDD and VVSS at 50 mV it prints the on-resistance times the
number of fingers, and with the gate at 0 V and VVSS at VDD the off-current per
finger. It also prints the ratio of the two currents, and each footer has a
spec row of its own (``NAME_switches``) that asks for at least 1000, so that a
footer whose gate does not reach its fingers, or that does not turn off,
fails. ``signoff run build/sweep/sweep.toml`` gives ratios from 6.8e5
(foot_n15_w059_l100 at ss_115C_1v60) to 2.8e7 (foot_n3_w100_l20 at
tt_085C_1v80).

The tables below are made by ``tclsh doc/sweep_table.tcl >doc/sweep_table.rst``,
which runs ``signoff sim build/sweep/sweep.toml sweep`` at both corners on the
extracted footers. Ron N W / L is the on-resistance scaled to a square of
channel, and Ioff / N W is the off-current per micron of finger width.

At tt_085C_1v80, Ron N W / L lies between 5.3 and 8.0 kOhm at L 0.20 um and
above, and between 8.2 and 11.0 kOhm at L 0.15 to 0.18 um. The off-current per
micron is 3.7 to 11.2 pA/um at L 0.15 um, largest in the widest footers, and
1.1 to 3.1 pA/um at L 0.18 um and above. The one exception is
foot_n8_w042_l26, whose narrow fingers leak 14.6 pA/um, and the cause has not
been looked into. At ss_115C_1v60 the off-current per micron spreads less with
L, 3.9 to 12.5 pA/um, and foot_n8_w042_l26 leaks 22.7 pA/um.

.. include:: sweep_table.rst

Routed block
------------

The routed block ``sweep`` places every footer of signoff/sweep.list in rows
of the dfcore site with taps and fill, and routes it. It shows that each
footer of the sweep abuts taps, fill and other footers in a row, that the
router reaches its gate, and that VVSS stays one net across all of them. The
routed check of the sweep's sign-off run judges it.

The block's netlist, build/sweep/sweep.v, is written by
``tclsh gen/sweep.tcl block signoff/sweep.list``. Each footer ``foot_NAME``
is the instance ``footer_NAME``, and every gate G is on the net of the input
port ``vg``. The netlist connects no supply pin.

``make sweep`` builds the block after the footers. It runs chain32's flow,
blocks/chain32/flow.tcl, with the settings of blocks/sweep/settings.tcl::

    SETTINGS=blocks/sweep/settings.tcl openroad -no_init -threads 1 -exit blocks/chain32/flow.tcl

and writes build/sweep/block/sweep.odb, sweep.def and flow.log.
blocks/chain32/merge.py then writes build/sweep/block/sweep.gds from the DEF
and the cells' layouts, the footers' in build/sweep/gds/ and the tap's and
fill's in build/gds/. The ``[routed]`` entry of the
configuration names the database and the GDS.

The flow is chain32's, step for step. A block's settings file names its
design, cells, footers, netlist, Liberty, row count and analog nets, and
chain32's settings are blocks/chain32/settings.tcl. The sweep's settings read
the footers from the list (``LIST``, signoff/sweep.list unless set) and take
the netlist from ``NETLIST`` (build/sweep/sweep.v unless set). They read no
Liberty, so OpenROAD links the footers from their LEF alone and warns once for
each footer (ORD-2011). Nothing in the flow needs timing: every cell is placed
by the flow itself, so placement is skipped, and the router needs no Liberty.
The footers' LEF is read from build/sweep/lef/ (``lef_folders``). The flow
stops before it reads anything if an input is missing: the list, the netlist,
or the LEF of a footer that ``make sweep`` has not built.

Floorplan
~~~~~~~~~

Rows are 121 sites wide, as in chain32, with taps on sites 0, 60 and 120, so
each row has two gaps of 59 sites, and the widest footers of the sweep
(foot_n54_w150_l15 and foot_n48_w150_l25) fill a gap exactly. The flow packs
the footers into the gaps, widest first, each into the first gap with room
for it, and makes as many rows as that takes (row count ``auto``). It stops
if a footer fits in no gap. For chain32 the same packing puts its four
footers in the first gap of the bottom row, where they were before.

The 22 footers, 516 sites, fill nine of the ten gaps of five rows. The die is
64.86 by 38.08 um, and the core starts at (4.60, 5.44) with five rows of
55.66 um.

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 74

   * - row
     - y (um)
     - flip
     - footers, with their sites
   * - ROW_0
     - 5.44
     - N
     - foot_n54_w150_l15 (1 to 59), foot_n48_w150_l25 (61 to 119)
   * - ROW_1
     - 10.88
     - FS
     - foot_n20_w175_l100 (1 to 58), foot_n15_w059_l100 (61 to 104),
       foot_n9_w110_l30 (105 to 118)
   * - ROW_2
     - 16.32
     - N
     - foot_n39_w113_l15 (1 to 43), foot_n8_w042_l26 (44 to 55),
       foot_n2_w042_l15 (56 to 59), foot_n39_w114_l16 (61 to 103),
       foot_n2_w175_l100 (104 to 111), foot_n5_w175_l26 (112 to 119)
   * - ROW_3
     - 21.76
     - FS
     - foot_n33_w060_l15 (1 to 37), foot_n18_w104_l20 (38 to 59),
       foot_n24_w120_l25 (61 to 91), foot_n12_w175_l40 (92 to 111),
       foot_n5_w150_l26 (112 to 119)
   * - ROW_4
     - 27.20
     - N
     - foot_n16_w150_l18 (1 to 19), foot_n4_w100_l25 (20 to 26),
       foot_n3_w100_l20 (27 to 32), foot_n3_w108_l20 (33 to 38),
       foot_n1_w175_l100 (39 to 43), foot_n1_w042_l15 (44 to 46);
       the second gap is empty

Fill cells take the 74 sites left over. Without them the n-well and the VVSS
track would break at every gap, as they did in chain32's trial without fill,
so the sweep's configuration lists fill (its schematic cells/fill.cdl and LEF
lef/fill.lef), and gen/sweep.tcl writes it there.

Supplies and VVSS
~~~~~~~~~~~~~~~~~

The supplies are chain32's: met1 rails, VSS and VPWR straps on met4 and met5
from pdngen, and VVSS straps on met4 halfway between the grid's pairs, with a
via stack on the VVSS track of every row. Where a row holds footers, a met3
strap runs along its track from the first footer's drain column to the last
one's, over the tap between the gaps, and lands a via2 on every drain column.
So every row that holds footers has its own met3 strap, and the met4 straps
join the rows. The flow checks, as for chain32, that no VVSS shape on met2 to
met4 lies within 0.5 um of a VPWR or VSS shape.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - die area
     - 2469.9 um²
   * - core area
     - 1514.0 um²
   * - cell area without fill (22 footers, 15 taps)
     - 1328.8 um²
   * - utilisation of the core
     - 87.8 %
   * - fill cells
     - 74
   * - wire length of vg
     - 82.9 um
   * - TritonRoute violations after the last iteration
     - 0 (6 in the first)
   * - flow time, OpenROAD alone
     - 6.5 to 6.8 s (9.5 s beside a sign-off run)
   * - the block's part of ``make sweep``, flow and GDS merge
     - 7.2 to 7.5 s
   * - routed check in ``signoff run signoff/sweep.toml --only routed``
     - 6 to 8 s

The figures are printed by ``DESIGN=sweep BUILD=build/sweep/block openroad
-no_init -python -exit blocks/chain32/report.py`` after ``make sweep``, the
times from build/sweep/block/flow.log, with OpenROAD 26Q2 on one thread, on a
machine of eight cores. Most of the flow's time, about 5 s of it, is
TritonRoute's pin access, which analyses each of the 22 footers apart, because
each is a master of its own. vg is short because every footer's gate runs in
li1 along its lower edge, so neighbouring footers join over a short met1 hop.

The routed check passes: every row cell of the configuration (tap, fill and
the 22 footers) is used as now drawn, Magic's and KLayout's DRC find no
violation in the merged GDS, and LVS matches its 22 devices.

Views of a footer of one's own
------------------------------

``make foot`` builds a single footer in a folder of its own, build/foot/NAME/:

::

    make foot FINGERS=24 W=1.20 L=0.25 NAME=foot_n24_w120_l25

.. list-table::
   :header-rows: 1

   * - file
     - content
   * - gds/NAME.gds, mag/NAME.mag
     - layout
   * - lef/NAME.lef
     - abstract
   * - cdl/NAME.cdl
     - schematic
   * - lib/NAME_tt_085C_1v80.lib, lib/NAME_ss_115C_1v60.lib
     - Liberty from the characteriser's footer part, in a library named after
       the file
   * - verilog/NAME.v
     - Verilog model
   * - extracted/NAME.spice
     - netlist written by ``signoff extract``, which the characteriser simulates
   * - char/CORNER/
     - characterisation decks, ngspice output and measurements
   * - footer.toml
     - the configuration from which the footer is extracted
   * - log/
     - logs of Magic and of the extraction

The first line of the LEF, CDL, Liberty and Verilog views names FINGERS, W
and L. The run works in build/foot/NAME.work/, and that folder is renamed to
build/foot/NAME/ only after the last view is written. An earlier build of the
same name is removed when the run starts, before the parameters are checked,
so a refused or stopped run leaves no view of NAME at all. A stopped run leaves
the work folder with its logs, and footer.toml names the work folder because
the extraction ran there.

Outside these two folders, ``make foot`` writes only build/gds/tap.gds,
build/lef/tap.lef and build/lef/dfcore.lef, by the library's own rules and
only when they are out of date. No other file of the library's build or of
the sweep's (build/extracted, build/char, build/log and build/sweep among
them) is written, so neither the library's rebuilt check nor the sweep's
Liberty meets a footer that they do not hold.

The name must start with ``foot_`` and hold only lower-case letters, digits
and underscores after it. A single rule in gen/foot_limits.tcl decides this
for ``make foot``, the sweep list and the layout generator. Names of the form
``foot_xN`` belong to the library's footers, N fingers of W 1.50 um at L
0.15 um, and the names of signoff/sweep.list belong to the sweep, so
``make foot`` refuses both before it touches any file. FINGERS is written in
decimal without a leading 0 (``010`` is refused with the advice to write 10).
A footer too wide for the gap between taps is refused with the most fingers
that fit at its L. A footer built this way is not signed off. To sign it off,
add it to signoff/sweep.list as Changing the list describes.

The unit test make_foot_builds_in_its_own_folder runs
``make foot FINGERS=6 W=0.90 L=0.30 NAME=foot_n6_w090_l30`` and compares its
Liberty at tt_085C_1v80 with the bare devices of
benches/hand/foot_n6_w090_l30_devices.sp (six nfet_01v8 of W 0.90 and L 0.30
um). The wiring can only add to the devices' figures, so the test takes Ron
from the dc_current entry at G high and VVSS at 50 mV between 1.0 and 1.6
times the devices', the capacitance of G between 1.0 and 1.5 times, and the
leakage with G low between 0.8 and 1.25 times VDD times the devices'
off-current. The same test checks that the sweep's files of
foot_n4_w100_l25 keep their times and sizes. Two further tests rebuild over
that footer, one with W just past its limit and one whose ngspice stops at
once, and find no file left in build/foot/foot_n6_w090_l30/.
