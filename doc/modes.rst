Sleep modes
===========

A gated row has four modes, set by the select pins S1 and S0 of modesel4, which drives the
gate VG of the row's footers. In Snore the footer is off and VVSS rises furthest, so the row
leaks least and takes longest to wake. In Dream and Sleep the gate sits at the bias levels V1
and V2, below the footer's threshold, and VVSS settles lower. In Active the footer is on and
VVSS is at ground. The modes follow "Power Gating with Multiple Sleep Modes", Sections 2 to 4.

.. list-table::
   :header-rows: 1

   * - S1
     - S0
     - mode
     - VG
   * - 0
     - 0
     - Snore
     - 0 V
   * - 0
     - 1
     - Dream
     - V1
   * - 1
     - 0
     - Sleep
     - V2
   * - 1
     - 1
     - Active
     - VPWR

V1 and V2 are the parameters v1_level and v2_level of benches/levels.sp, which every bench
includes. They are 96 mV and 159 mV, the pair that the search of doc/bias.rst chose at
tt_085C_1v80, and they are kept at every corner. Leakage must rise from Snore to Active, and
wake-up time must fall.

Modes bench
-----------

The bench benches/modes.sp places modesel4, foot_x4 and the load block of benches/load.sp
(77 inv_x1 in eleven chains of seven, with static inputs, 39 of them high). The load and the
footer share one VVSS net. modesel4 has a supply source of its own, so that the source of the
load's VPWR carries the load's current alone. A 0 V source in series with the footer's VVSS
pin carries the footer's current. The deck sets gmin and abstol at 1e-15, because VVSS settles
by picoamperes.

Steady states come from ``.op`` with S1 and S0 held at each code. Each wake-up is a transient
that starts from its mode's steady state, because the select sources hold the mode's code at
t = 0. S1 and S0 rise to 11 at 0.1 ns with 20 ps edges, and the run lasts 2 ns with a time
step of at most 1 ps. The footer gate is driven by modesel4 itself, so VG rises at the pace of
modesel4's pull-up into the footer. The window of a wake-up opens when VG rises through VDD/2
and closes when VVSS first falls below 10 mV. The window leaves out the delay of modesel4,
which depends on the select that moves (S1 when Dream is left, S0 when Sleep is left) and is
given by its Liberty arcs. Row wake_order_select times the wake-up from the select edge (see
`Figures at the chosen levels`_).

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - figure
     - meaning
   * - MODE_vg_v
     - steady VG
   * - MODE_vvss_v
     - steady VVSS
   * - MODE_leak_pa
     - steady current from the load's VPWR source
   * - MODE_wake_from_v
     - VVSS when VG rises through VDD/2 (Active: steady VVSS)
   * - MODE_wake_ns
     - wake-up time, the length of the window, or 0 when VVSS is already below 10 mV as the
       window opens, and for Active
   * - MODE_wake_energy_fj
     - energy dissipated in the footer, the integral of v(VVSS) times the footer's current
       over the window
   * - MODE_wake_charge_fc
     - charge through the footer over the window
   * - MODE_resupply_fj
     - VDD times that charge, the energy that the supply puts back
   * - vg_error_mv
     - worst of vg_error_00_mv to vg_error_11_mv, the distance of VG from the level that
       each code selects
   * - leak_dream_over_snore, leak_sleep_over_dream, leak_active_over_sleep
     - leakage of each mode over the mode below it
   * - wake_snore_over_dream, wake_dream_over_sleep
     - wake-up time of each mode over the mode above it
   * - wake_sleep_ns
     - wake-up time from Sleep
   * - leak_inversions
     - neighbouring pairs of modes whose leakage does not strictly rise
   * - wake_inversions
     - pairs Snore and Dream, Dream and Sleep, whose wake-up time does not strictly fall
   * - MODE_wake_select_ns
     - wake-up time from the select that moves (S1 and S0 both leave Snore) at VDD/2 to VVSS
       below 10 mV for good, printed for Snore, Dream and Sleep only when VVSS ends below
       10 mV in all three
   * - wake_select_inversions
     - pairs Snore and Dream, Dream and Sleep, whose wake-up time from the select edge does not
       strictly fall
   * - gmin_shift_mv
     - largest change of steady VVSS over the four modes when the steady states are solved
       again with gmin cut tenfold
   * - gap_spread_pct
     - spread of the gaps between neighbouring modes, below

MODE is snore, dream, sleep or active. A ratio whose denominator is 0 is not printed, so its
row fails for want of a value.

For the spacing, each mode is a point whose abscissa is its wake-up time over Snore's and
whose ordinate is its log10 leakage, scaled so that Snore lies at 0 and Active at 1. Snore is
then (1, 0) and Active (0, 1). gap_spread_pct is 100 (max / min - 1) over the three distances
from Snore to Dream, Dream to Sleep and Sleep to Active. The bench benches/spacing.sp is the
modes bench read whole, so both benches compute every figure from one file.

.. list-table::
   :header-rows: 1
   :widths: 36 30 14 20

   * - row
     - figure
     - limit
     - corners
   * - mode_error
     - modes.vg_error_mv
     - max 5 mV
     - both
   * - leak_dream_snore, leak_dream_snore_ss
     - modes.leak_dream_over_snore
     - min 1.1
     - one row each
   * - leak_sleep_dream, leak_sleep_dream_ss
     - modes.leak_sleep_over_dream
     - min 1.1
     - one row each
   * - leak_active_sleep, leak_active_sleep_ss
     - modes.leak_active_over_sleep
     - min 1.1
     - one row each
   * - wake_snore_dream, wake_snore_dream_ss
     - modes.wake_snore_over_dream
     - min 1.1
     - one row each
   * - wake_dream_sleep, wake_dream_sleep_ss
     - modes.wake_dream_over_sleep
     - min 1.1
     - one row each
   * - wake_sleep
     - modes.wake_sleep_ns
     - min 0.001 ns
     - both
   * - leak_order
     - modes.leak_inversions
     - max 0
     - both
   * - wake_order
     - modes.wake_inversions
     - max 0
     - both
   * - wake_order_select
     - modes.wake_select_inversions
     - max 0
     - both
   * - modes_gmin
     - modes.gmin_shift_mv
     - max 1 mV
     - both
   * - even_spacing
     - spacing.gap_spread_pct
     - max 25 %
     - tt_085C_1v80

Figures at the chosen levels
----------------------------

The tables below are made by ``tclsh doc/modes_table.tcl >doc/modes_table.rst``, which runs
``signoff sim signoff/deepfooter.toml modes`` at each corner on the extracted netlists, with
V1 at 96 mV and V2 at 159 mV. Whether each mode keeps the state of a latch is given by the
latch bench (see `State retention`_).

.. include:: modes_table.rst

With these levels, ``signoff run signoff/deepfooter.toml --only spec`` passes every mode row at
tt_085C_1v80, even_spacing and wake_order_select included (23.5 % against 25 %, 0 inversions),
and mode_error, wake_dream_sleep_ss, wake_sleep, leak_order, wake_order, wake_order_select and
modes_gmin at ss_115C_1v60. It misses
leak_dream_snore_ss, leak_sleep_dream_ss, leak_active_sleep_ss and wake_snore_dream_ss at
ss_115C_1v60. There the junctions of the gated NMOS to the grounded substrate carry current
around the footer, so Active over Snore leakage is only 1.155 and Snore's VVSS only 63 mV. The
vgnd bench, which holds the footer gate at each level from an ideal source, misses vgnd_span_ss
for the same reason, with a span of 0.063 V against 0.2 V (``signoff sim
signoff/deepfooter.toml vgnd --corner ss_115C_1v60``). The misses stand in signoff/pending,
each with its figures and the junction currents that explain it (``tclsh
study/probes/junction_split.tcl``), and the datasheets of the footers and modesel4 list them.
About 404 pA of every mode's leakage at ss_115C_1v60 is junction current that no footer gates,
against 33 pA at tt_085C_1v80. Each of these rows stands on three attempts (see `Attempts at the
slow corner`_).

The pair lies on two of the search's bounds, so its margins are thin. Active over Sleep
leakage at tt is 1.303 against the search's 1.3, and the gap spread is 23.5 % against the
row's 25 %.

Each wake-up here includes the rise of VG through modesel4. The footer datasheets take their
wake-up from Snore from the footer sizing guide (page Study, section Footer sizing), whose
ideal source steps the gate from 0 V to VDD in 20 ps, and give foot_x4 0.234 ns at
tt_085C_1v80 and 0.151 ns at ss_115C_1v60, against 0.300 ns and 0.234 ns here. Each figure
holds for its own gate drive. ``tclsh study/probes/mode_leakage.tcl`` places the load and
foot_x4 twice, once with the gate stepped in 20 ps and once driven by modesel4, and gives
0.234 ns and 0.300 ns at tt_085C_1v80 and 0.151 ns and 0.234 ns at ss_115C_1v60. Through
modesel4, VG takes 174.1 ps at tt_085C_1v80 and 215.2 ps at ss_115C_1v60 from 50 to 90 % of
VDD, so the footer is still turning on for much of the window.

Timed from the select edge, Snore, Dream and Sleep wake in 0.468, 0.390 and 0.233 ns at
tt_085C_1v80 and in 0.488, 0.467 and 0.306 ns at ss_115C_1v60 (table above), an order that
the decoding of modesel4 sets (modesel4 datasheet, section Circuit). With S1 and S0 through
aobuf_x4, as chain32 buffers them, and timed from the buffers' inputs, ``tclsh
study/probes/select_buffered.tcl`` gives 0.556, 0.478 and 0.324 ns at tt_085C_1v80 and 0.618,
0.598 and 0.442 ns at ss_115C_1v60, in the same order.

Attempts at the slow corner
---------------------------

A row that misses at ss_115C_1v60 alone stands on three attempts at a cure, each recorded in
study/attempts/ROW/ATTEMPT.toml with V1, V2, its deck, the command that ran it, its figures
at both corners, whether it meets the row and what it costs. A deck in study/attempts/decks/
holds only the attempt's own cells and devices. ``tclsh study/attempts/run.tcl BENCH DECK``
runs it under the modes or the vgnd bench on the extracted cells at both corners, so one deck
serves rows of either bench. tests/test_attempts.tcl runs every deck again under each bench
that its records name and fails on a figure that moved by more than 1e-4 of itself.

The four modes rows are tried with a footer at L 0.50 um, foot_x2 in place of foot_x4 and an
isolated p-well. Two of these meet one row each, but at the cost of another bound. foot_x2
gives leak_active_sleep_ss 1.114 with the footer at 6 % of the load's NMOS width instead of
12 %, and the isolated p-well gives leak_dream_snore_ss 1.107 at 5.2 times the leakage,
because the deep n-well's own junction to the substrate is never gated.

vgnd_span_ss misses too. With the footer gate at 0 V the vgnd bench settles VVSS at 63.0 mV
at ss_115C_1v60, against 589.7 mV at tt_085C_1v80 (``signoff sim signoff/deepfooter.toml
vgnd --corner CORNER``), and VVSS with the gate at VDD is within 0.1 mV of ground at both
corners. Without a footer VVSS is still 68 mV (``tclsh study/probes/pullup_threshold.tcl``),
so no change to the footer can meet the row. The attempts below are the records in
study/attempts/vgnd_span_ss/. Active leakage and wake-up come from the modes bench, through
``signoff sim signoff/deepfooter.toml modes`` for the drawn cells, the records of the modes
rows for the footer and the p-well, and ``tclsh study/attempts/run.tcl modes
study/attempts/decks/standard_pullups.sp`` for the pull-ups.

.. list-table::
   :header-rows: 1

   * - attempt
     - span at ss_115C_1v60 (V)
     - span at tt_085C_1v80 (V)
     - Active leakage at ss_115C_1v60 (pA)
     - Snore wake-up at ss_115C_1v60 (ns)
   * - none (drawn cells)
     - 0.063
     - 0.590
     - 682.0
     - 0.234
   * - footer at L 0.50 um
     - 0.059
     - 0.692
     - 682.0
     - 0.602
   * - pull-ups of pfet_01v8 in place of pfet_01v8_hvt
     - 1.299
     - 1.537
     - 135774
     - 0.525
   * - isolated p-well
     - 1.592
     - 1.714
     - 3812.3
     - 0.911

With the pull-ups, Snore's VVSS on the vgnd bench is 1.299 V at ss_115C_1v60 and 1.537 V at
tt_085C_1v80. ``tclsh study/probes/pullup_threshold.tcl``, which swaps the model in the
extracted inv_x1 instead, gives the same. The two attempts that meet the row raise Active
leakage at ss_115C_1v60 by 5.6 times (the isolated p-well) and 199 times (the pull-ups), and
no cure is chosen. V1 and V2 do not enter the vgnd bench, but its records name them as every
record does.

State retention
---------------

The latch bench (benches/latch.sp) places two cross-coupled inv_x1 on the load's VVSS, writes
each state in Active, holds each mode for ten times C/g of VVSS and reads the latch back in
Active. A hold in which VVSS moves by more than 1 mV over its last C/g has not settled, and
no count is printed for it. The table below is made by ``tclsh doc/latch_table.tcl
>doc/latch_table.rst``, which runs ``signoff sim signoff/deepfooter.toml latch`` at each corner
with the chosen levels. The datasheets of the gated cells take their retention from it.

.. include:: latch_table.rst

Row latch_retained asks both states in Sleep and holds at both corners. The latch also keeps
both states in Dream and Snore, because VVSS stays far enough below VPWR for the two
inverters to hold each other. The paper's Dream mode does not require retention, and a block
that relies on it in Dream or Snore does so beyond what the specification bounds.

Checks against second simulations
---------------------------------

Figures that no sign-off check simulates again are held against second calculations at
tt_085C_1v80 by ``tclsh tests/run.tcl 'modes_*_by_hand'``, on the cells that
``signoff extract`` writes. The bounds fail a factor of 2 either way.

.. list-table::
   :header-rows: 1
   :widths: 22 14 40 12 12

   * - figure
     - bench
     - second calculation
     - ratio
     - bounds
   * - Active leakage
     - 315.8 pA
     - 283.7 pA, 39 pfet_01v8_hvt (W 1.00 um) and 38 nfet_01v8 (W 0.65 um), L 0.15 um, off
       with 1.8 V across (benches/hand/modes_active_leakage.sp)
     - 1.113
     - 0.95 to 1.5
   * - Snore wake-up time
     - 0.300 ns
     - 0.195 ns, 120 fC over the harmonic mean on-current of foot_x4 with its gate at VDD
       across the swing from 0.581 V to 10 mV, 613 uA (benches/hand/modes_footer_on.sp)
     - 1.535
     - 1.0 to 1.9
   * - Snore wake-up energy
     - 32.4 fJ
     - 35.3 fJ, the charge times the mean of the swing's ends
     - 0.917
     - 0.75 to 1.05
   * - Active VG error
     - 1.90e-5 mV
     - 1.61e-5 mV, leakage times on-resistance (benches/hand/modes_active_error.sp)
     - 1.18
     - 0.75 to 1.9

The load's capacitance in the wake-up check is the footer's charge over the swing, 210 fF.
The harmonic mean is the current that gives the time of a discharge, because the time spent
at each VVSS goes as one over the current. The bench is the slower, because its VG is still
rising from VDD/2 when the window opens. Junction capacitance grows as VVSS falls, so more of
the charge leaves at low voltage and the footer's energy is below the charge times the
swing's mean.

``tclsh study/probes/mode_leakage.tcl`` also holds the footer gate from an ideal source at 0 V,
V1, V2 and VDD, reading V1 and V2 from benches/levels.sp, and runs ngspice with HSPICE
compatibility, as the sign-off command does. Its leakage of 80.0, 142.7, 242.3 and 315.8 pA at
tt_085C_1v80 and 590.6, 602.9, 626.9 and 682.0 pA at ss_115C_1v60 is the bench's to the last
digit printed, so the gate levels that modesel4 sets add no error to the leakage.

Unit tests
----------

tests/test_modes_bench.tcl runs both benches on the stand-in cells of
tests/cases/modes_stub.sp, whose footer picks the mode from its gate level, draws a given
leakage from VPWR, holds VVSS at a given level and switches on at VDD/2 into a known RC. Every
figure is held against its closed-form value. The cases put each ratio at 1.11 and 1.09, swap and
equal neighbouring modes, start Sleep at 9 mV and 11 mV, move the gmin shift's largest mode
from Snore to Sleep and across its 1 mV limit, and place the gap spread at 20 %, 24.5 % and
25.5 % with the widest gap at either end. A missing cell, a missing figure and a garbled one
must fail.

tests/test_mode_leakage.tcl runs the probe on the stand-in cells of the bias sweep, whose
leakage, wake-up and VG rise have closed forms, and holds every figure against them. Levels
that are missing, set twice, garbled or with V1 above V2 must fail, as must a missing netlist
and cells without modesel4.

Run time
--------

In two runs of ``signoff run signoff/deepfooter.toml --only spec -j 2`` on a shared machine,
each run of the modes bench took 20 s to 26 s of one core at either corner, and the spacing
bench 19 s to 24 s at tt_085C_1v80. The whole spec group took 62 s and 74 s on two cores.
``tclsh tests/run.tcl 'attempts_*'`` runs the four attempt decks again under the benches that
their records name, twelve runs two at a time, and took 358 s on the same kind of machine.
