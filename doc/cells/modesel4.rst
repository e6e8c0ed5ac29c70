modesel4
========

modesel4 drives the gate VG of a row of footers to one of four levels, chosen by the select
pins S1 and S0. It is an always-on cell: its NMOS sources are on VSS, and its VVSS pin is a
feed-through on the VVSS track. The cell is 16 sites wide (7.36 um by 5.44 um).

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

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - use
   * - S1, S0
     - input
     - li1
     - mode select, full swing
   * - V1, V2
     - input
     - li1
     - bias levels below the footer's threshold
   * - VG
     - output
     - li1
     - footer gate
   * - VPWR, VSS
     - inout
     - met1 rails
     - supplies, joined to the n-well and substrate by the row's taps
   * - VVSS
     - inout
     - met2 track
     - feed-through, connected to nothing in this cell

V1, V2 and VG carry analog levels. No buffer may be inserted on these nets, because a
buffer reads a level below threshold as 0 and turns Sleep into Snore.

Circuit
-------

Two inverters make S0B and S1B. The intermediate node ML is V1 when S0 is high, through a
transmission gate, and 0 V otherwise, through one NMOS. The node MH is VPWR when S0 is high,
through one PMOS, and V2 otherwise, through a transmission gate. A pair of transmission
gates then connects VG to MH when S1 is high and to ML when S1 is low. A level that passes
to VG therefore always crosses a full transmission gate, so V1 and V2 reach VG at any value
between the rails.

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

Footer gate level
-----------------

In steady state VG differs from the selected level only by the leakage that the off
transmission gates draw from VG, times the on-resistance of the path that holds it. The
modes bench (benches/modes.sp, modesel4 driving foot_x4 with the provisional levels
V1 = 0.15 V and V2 = 0.30 V) gives the figures below, from
``signoff sim signoff/deepfooter.toml modes`` on the extracted cells.

.. list-table::
   :header-rows: 1

   * - corner
     - worst error, mV
     - code of the worst error
   * - tt_085C_1v80
     - 1.7e-5
     - 11
   * - ss_115C_1v60
     - 1.1e-4
     - 11

The specification row mode_error allows 5 mV. In Active mode, at tt_085C_1v80, VG hangs
below VPWR through two pfet_01v8_hvt of W 2.00 in series, each of 2.04 kOhm. The off
transmission gate from VG to ML leaks 2.21 pA, and the off transmission gate from MH to V2
leaks 1.61 pA through the first of the two PMOS only. The error is then
2.21 pA x 4.09 kOhm + 1.61 pA x 2.04 kOhm = 12.3 nV, against 16.6 nV from the bench. The
device figures come from ``ngspice -b benches/hand/modes_active_error.sp``, which leaves out
junction leakage, and the unit test modes_active_error_by_hand repeats the comparison.

Footer gate edges
-----------------

The load is the footer row of the routed block: foot_x16, foot_x8, foot_x4 and foot_x2, 30
fingers of 1.50 um (benches/vgedge.sp). S1 and S0 switch together, so VG swings between 0 V
and VPWR. Transition times are from 20 % to 80 % of VPWR, and the delay is from the select
edge to VG at 50 %, from ``signoff sim signoff/deepfooter.toml vgedge`` on the extracted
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
     - 0.41
   * - ss_115C_1v60
     - 1.00
     - 0.49
     - 0.60

The rise is slower than the fall, because VPWR reaches VG through two PMOS in series.
