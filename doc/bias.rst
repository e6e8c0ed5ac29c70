Bias levels V1 and V2
=====================

modesel4 drives the footer gate to V1 in Dream and to V2 in Sleep. The two levels are chosen
once, at tt_085C_1v80, and kept at every corner, so that the four modes lie evenly spaced in
wake-up time against leakage, as in "Power Gating with Multiple Sleep Modes", Sections 4
and 5. Every bench reads the pair from benches/levels.sp.

Measurement
-----------

A mode's leakage, steady VVSS and wake-up time depend on its own gate level alone, so each
level is measured once and the pairs are combined afterwards. The sweep places modesel4,
foot_x4 and the load block of benches/load.sp, all extracted, with the kit's combined models,
and runs ngspice with HSPICE compatibility, as the sign-off command does. It measures each
mode as the modes bench does:

- Leakage is the steady current from the load's VPWR source, and the steady VVSS comes from
  the same ``.op``, with S1 and S0 held at the mode's code.
- Wake-up time is a transient that starts from the mode's steady state. S1 and S0 rise to 11
  at 0.1 ns with 20 ps edges, and the time step is at most 1 ps. The time runs from VG rising
  through VDD/2 until VVSS first falls below 10 mV, and it is 0 when VVSS is already below
  10 mV as VG crosses.

Dream is measured on code 01 and Sleep on code 10 at every level, because Sleep wakes through
another path of modesel4. Both bias inputs are held at the level, and at 0 V for Snore and
Active, which are measured once. The level of an input that is not selected moves the steady
figures by less than 0.01 %, but it moves the wake-ups by up to 0.05 %, because the node MH
swings from V1 and the node ML to V2 as S1 rises (see `Chosen pair`_). Any ngspice error, failed
measurement, missing figure, or gate level more than 5 mV away from the selected one stops the
sweep.

The grid holds 122 levels, in 10 mV steps from 0 to 400 mV and in 1 mV steps from 80 to
170 mV. On the 10 mV steps alone only one pair met the bounds below (100 mV and 150 mV). With
the fine steps every feasible pair has V1 between 91 and 118 mV and V2 between 142 and
159 mV, so none lies at the edge of the fine steps.

Rule
----

A pair V1 < V2 is feasible when it meets both of these:

- At tt_085C_1v80, each of leak_dream_over_snore, leak_sleep_over_dream,
  leak_active_over_sleep, wake_snore_over_dream and wake_dream_over_sleep is at least 1.3,
  and Sleep's steady VVSS is at least 30 mV (three times the wake-up threshold).
- At ss_115C_1v60, leakage rises strictly from Snore to Active and wake-up time falls
  strictly from Snore to Sleep.

Among the feasible pairs whose gap_spread_pct at tt is at most 25 %, the search takes the one
with the largest smallest ratio at ss. A tie goes to the smaller gap_spread_pct at tt, then
to the lower V1, then to the lower V2. When no feasible pair is within 25 %, the feasible
pair with the smallest gap_spread_pct at tt is taken, and when no pair is feasible the search
stops with a message. A ratio whose denominator is 0 has no value, so it fails its pair at tt
and counts as 0 in the smallest ratio at ss.

Chosen pair
-----------

V1 is 96 mV and V2 is 159 mV. Of the 7381 pairs on the grid, 281 are feasible and 15 of these
are within 25 %. The pair's gap_spread_pct at tt is 23.5 %, and its smallest ratio at ss is
leak_dream_over_snore.

.. list-table::
   :header-rows: 1

   * - mode
     - tt leakage (pA)
     - tt VVSS (mV)
     - tt wake-up (ps)
     - ss leakage (pA)
     - ss VVSS (mV)
     - ss wake-up (ps)
   * - Snore
     - 80.0
     - 589.7
     - 299.6
     - 590.6
     - 63.0
     - 234.3
   * - Dream
     - 142.7
     - 206.3
     - 225.7
     - 602.9
     - 51.4
     - 220.9
   * - Sleep
     - 242.3
     - 51.5
     - 156.2
     - 626.9
     - 32.3
     - 191.9
   * - Active
     - 315.8
     - 0.0
     - 0
     - 682.0
     - 0.0
     - 0

.. list-table::
   :header-rows: 1

   * - ratio
     - tt_085C_1v80
     - ss_115C_1v60
   * - leak_dream_over_snore
     - 1.783
     - 1.021
   * - leak_sleep_over_dream
     - 1.698
     - 1.040
   * - leak_active_over_sleep
     - 1.303
     - 1.088
   * - wake_snore_over_dream
     - 1.328
     - 1.061
   * - wake_dream_over_sleep
     - 1.445
     - 1.151

The leakage and steady VVSS of the table are those of the modes bench (page Sleep modes,
section Figures at the chosen levels), and its wake-up times differ from the bench's by up to
0.05 % through the levels of the inputs that are not selected. With V1 and V2 at 0 V, the modes
bench wakes from Snore at ss_115C_1v60 in 0.234259 ns, the sweep's figure, against 0.234381 ns
at the chosen levels (``signoff sim signoff/deepfooter.toml modes --corner ss_115C_1v60 --at
v1_level=0 --at v2_level=0``). With V2 at 96 mV, it wakes from Dream in 0.225659 ns at
tt_085C_1v80 and 0.220871 ns at ss_115C_1v60, the sweep's figures, against 0.225683 ns and
0.220937 ns at 159 mV (``signoff sim signoff/deepfooter.toml modes --corner CORNER``, with and
without ``--at v2_level=0.096``). Sleep's wake-up equals the bench's to the six digits printed,
because V1 reaches no node that moves when Sleep is left. The search's gap_spread_pct (23.5 %)
and wake_dream_over_sleep at ss (1.151) agree with the bench's to the digits shown. The rows
even_spacing and wake_dream_sleep_ss are judged on the bench's figures.

The pair sits on two bounds. V2 is the highest level at which Active leaks at least 1.3 times
as much as Sleep at tt, and V1 is the highest level at that V2 whose spacing stays within
25 %. The ranking pushes V1 up, because leak_dream_over_snore is the smallest ratio at ss for
every pair within 25 %.

At ss_115C_1v60 the order of leakage and wake-up time holds, and wake_dream_over_sleep meets
the specification's 1.1. The rows leak_dream_snore_ss, leak_sleep_dream_ss,
leak_active_sleep_ss and wake_snore_dream_ss miss it, because junction leakage around the
footer leaves a span of only 1.155 from Snore to Active there.

Running the search
------------------

The sweep needs the extracted netlists, and runs one ngspice process with one thread for each
corner. The two corners took 538 s (tt_085C_1v80) and 570 s (ss_115C_1v60) side by side on a
machine of eight cores that other jobs shared. ::

    make -j2 cells
    signoff extract signoff/deepfooter.toml inv_x1 foot_x4 modesel4
    tclsh study/bias/sweep.tcl tt_085C_1v80
    tclsh study/bias/sweep.tcl ss_115C_1v60
    tclsh study/bias/search.tcl

Each sweep writes its figures to build/study/bias/CORNER/figures.txt. The search reads both,
prints the choice and writes the search table (the figures of every level, the chosen pair
and the ten best candidates) to study/bias/search.rst. The figures above come from that run.
