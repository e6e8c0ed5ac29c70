modesel4 drives the gate VG of a row of footers to one of four levels, chosen by the select
pins S1 and S0. It is an always-on cell: its NMOS sources are on VSS, and its VVSS pin is a
feed-through on the VVSS track.

.. list-table::
   :header-rows: 1

   * - S1
     - S0
     - VG
     - mode
   * - 0
     - 0
     - 0 V
     - Snore
   * - 0
     - 1
     - V1
     - Dream
   * - 1
     - 0
     - V2
     - Sleep
   * - 1
     - 1
     - VPWR
     - Active

S1 and S0 select the mode at full swing. V1 and V2 are the bias levels below the footer's
threshold, and VG drives the footer gates. The row's taps join VPWR and VSS to the n-well and
the substrate.

V1, V2 and VG carry analog levels. No buffer may be inserted on these nets, because a
buffer reads a level below threshold as 0 and turns Sleep into Snore.

Circuit
-------

Two inverters make S1B and S0B. The intermediate node ML is V2 when S1 is high, through a
transmission gate, and 0 V otherwise, through one NMOS. The node MH is VPWR when S1 is high,
through one PMOS, and V1 otherwise, through a transmission gate. A pair of transmission
gates then connects VG to MH when S0 is high and to ML when S0 is low. A level that passes
to VG therefore always crosses a full transmission gate, so V1 and V2 reach VG at any value
between the rails.

S0 drives the output gates, so the two select arcs differ. Leaving Sleep (10 to 11) moves S0
alone, and VG switches to MH, which already sits at VPWR. Leaving Dream (01 to 11) moves S1,
and VG follows MH as the S1 inverter turns on its pull-up. The S1 to VG arc is therefore the
slower one, and the wake-up from the select edge shortens from Snore to Dream to Sleep, as row
wake_order_select of page Sleep modes requires.

.. list-table::
   :header-rows: 1

   * - devices
     - nfet_01v8 W
     - pfet_01v8_hvt W
   * - select inverters
     - 0.65
     - 1.00
   * - transmission gates and rail devices
     - 1.00
     - 2.00

All gates are 0.15 um long. The schematic is cells/modesel4.cdl.

Energy of the V1 to VG arc
--------------------------

The V1 to VG arc shows a negative energy on the rise, because V1's own source charges VG and
the load, and the nodes that rise with V1 push charge through their capacitance into VPWR,
which the falling edge draws back. With V1 rising in 0.12 ns into 30 fF at tt_085C_1v80,
V1's source delivers 86.6 fC, of which the load takes 54.0 fC, VPWR 15.5 fC, VSS 10.8 fC and
the other pins 6.3 fC, and 15.5 fC into VPWR at 1.8 V is the -27.9 fJ of the table
(``ngspice -b benches/hand/modesel4_v1_edge.sp``). The unit test
modesel4_v1_edge_by_second_simulation repeats the comparison.

Footer gate level
-----------------

In steady state VG differs from the selected level only by the leakage that the off
transmission gates draw from VG, times the on-resistance of the path that holds it. The
modes bench (benches/modes.sp, modesel4 driving foot_x4 and the load block) gives the figures
below with the chosen levels V1 = 96 mV and V2 = 159 mV, which every bench takes from
benches/levels.sp. They are from ``signoff sim signoff/deepfooter.toml modes`` on the extracted
cells.

.. list-table::
   :header-rows: 1

   * - corner
     - worst error, mV
     - code of the worst error
   * - tt_085C_1v80
     - 1.8e-5
     - 11
   * - ss_115C_1v60
     - 1.2e-4
     - 11

The specification row mode_error allows 5 mV. In Active mode, at tt_085C_1v80, VG hangs
below VPWR through two pfet_01v8_hvt of W 2.00 in series, each of 2.04 kOhm. The off
transmission gate from VG to ML (at V2) leaks 2.15 pA, and the off transmission gate from MH
to V1 leaks 2.87 pA through the first of the two PMOS only. The error is then
2.15 pA x 4.09 kOhm + 2.87 pA x 2.04 kOhm = 14.6 nV, against 18.0 nV from the bench. The
device figures come from ``ngspice -b benches/hand/modes_active_error.sp``, which leaves out
junction leakage, and the unit test modes_active_error_by_hand repeats the comparison.

Footer gate edges
-----------------

The edges bench (benches/vgedge.sp) loads VG with the footer row of the routed block, which is
foot_x16, foot_x8, foot_x4 and foot_x2, 30 fingers of 1.50 um. S1 and S0 switch together in
50 ps, so VG swings between 0 V and VPWR. VVSS carries the footers alone and stays near 0 V.
Transition times are from 20 % to 80 % of VPWR, and the delay is from the select edge to VG at
50 %. The figures below are from ``signoff sim signoff/deepfooter.toml vgedge`` on the extracted
cells.

.. list-table::
   :header-rows: 1

   * - corner
     - VG rise, ns
     - VG fall, ns
     - select to VG rise, ns
   * - tt_085C_1v80
     - 0.71
     - 0.34
     - 0.42
   * - ss_115C_1v60
     - 0.99
     - 0.49
     - 0.61

Each edge is the row's gate charge over the window divided by the mean current of the path that
drives VG. At tt_085C_1v80 the bare gates of the row take 66.8 fC on the rise and 61.6 fC on the
fall, and the extracted gate wiring of the four footers (9.05 fF) adds 9.8 fC. The pull-up path
(VPWR to MH through one pfet_01v8_hvt, MH to VG through a second one with an nfet alongside)
carries 123.8 uA on average over the window, and the pull-down path (VG to ML through an nfet with
a pfet alongside, ML to VSS through an nfet) carries 232.0 uA. This gives 76.6 fC / 123.8 uA =
0.62 ns for the rise and 71.4 fC / 232.0 uA = 0.31 ns for the fall, against 0.71 ns and 0.34 ns
from the bench, which also charges modesel4's own VG node. The device figures come from
``ngspice -b benches/hand/vgedge_charge.sp``, and the unit test vgedge_edges_by_hand repeats the
comparison.

The rise is about twice as slow as the fall, because the pull-up path of pfet_01v8_hvt carries
about half the mean current of the pull-down path of nfets, while the row's charge is much the
same both ways. The small-signal on-resistance of the pull-up path, 2 x 2.04 kOhm, is no guide to
the rise, because its pfets are in saturation over most of the window. The path carries a mean
of 124 uA where 4.09 kOhm would carry 1.08 V / (4.09 kOhm x ln 4) = 190 uA, so an RC estimate
of 4.09 kOhm x 71 fF x ln 4 = 0.40 ns is almost a factor of 2 short of the bench.

A wake-up, in which VVSS starts high and falls while VG rises, adds the footers' Miller charge
to the row. The edges bench does not cover it.
