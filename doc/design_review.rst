Design review
=============

deepfooter is a SKY130 standard-cell library for power gating with four sleep
modes. Footer switches connect the virtual ground VVSS of gated rows to VSS,
and modesel4 drives their gates to one of four levels, one for each mode. The
cells built are tap, fill, inv_x1, modesel4, buf_x4, aobuf_x4, tie, iso_x1,
foot_x2, foot_x4, foot_x8 and foot_x16.
``signoff run`` judges them with its drc, abutment, lvs, pex, lef, original,
logic, liberty, arcs, rebuilt, spec and faults checks, and its routed check
judges the routed block chain32. A second configuration judges the 22 footers
of the sweep list with the same checks.

The table holds the cases in which the design failed or would have failed,
each with its severity, its fix or the reason for none, and the test or run
that covers it. Where the part that carries a fix is not built yet, the last
column names that part, and the case stands on the pending list. Rows R1 to
R14 come from the review of the plan, B1 to B3 from its second review, T1 to
T3 from the review of the revised plan, L1 to L19 from faults of the
library's own cells, its characteriser and its flows, and U1 to U6 from the review of the
plan of the second release. The review of the plan worked its figures on lumped
models, not on the library's cells, and a figure of rows R1 to R14 was not
reproduced here unless the row names the run that reproduced it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - A limit on the largest rise of VVSS between sweep steps fails a correct,
       strictly falling curve, whose largest rise is slightly negative. The
       sign-off command refuses a lone maximum that is met only by being
       negative, and the verdict then rests on solver noise.
     - high
     - The figure is the count of steps at which VVSS rises by more than
       10 uV, with a maximum of 0.
     - Spec row vgnd_monotonic at both corners (benches/vgnd.sp); unit test
       vgnd_rise_just_past_the_limit.
   * - R2
     - The contact row sat 0.215 um from the PMOS band where 0.235 um is
       needed, and the PSDM edge crossed every poly contact without either
       deck reporting it. Gencell's own n-well and HVTP left a 0.29 um n-well
       notch between abutted inverters and a 0.24 um HVTP gap across flipped
       rows.
     - high
     - The template moves the n-well and implant edges and the PMOS band,
       draws HVTP and NPC full width as mask hints, and draws PMOS without
       gencell's poly contacts.
     - drc and abutment of every cell. Unit tests template_contact_row_sound
       and template_contact_row_values hold the three contact distances of
       ``gen/template.tcl``, with a case just past each.
   * - R3
     - Gencell puts gate contacts on both ends of any folded device with L
       below 0.26 um. foot_x4 and foot_x16 would have had bottom poly pads
       across the VSS edge onto the flipped row's pads, and half of their
       fingers would have had no strap.
     - high
     - A folded NMOS starts higher in the cell, with a second li1 gate strap
       below its diffusion and its sources on met1. The default finger W is
       1.50 um, and the W limit depends on the fingers and L. A folded PMOS is
       drawn as single fingers.
     - drc, abutment and lvs of every footer. Unit tests
       foot_w_interleaved_limit, foot_w_single_finger_limit and
       foot_w_long_gate_limit just past each W limit.
   * - R4
     - Each ngspice process spends about 7 s loading the kit's models. One
       process for each of about 1,100 grid points would take over two hours
       of CPU.
     - high
     - One ngspice process, with one thread, runs every grid point of a cell
       at one corner in one ``.control`` block, and processes run side by
       side by make's job count.
     - char/run.tcl. The wall time of ``.ci/run`` is reported with each issue
       and must stay under 60 minutes on two cores.
   * - R5
     - OpenROAD's tapcell staggers taps at twice the pitch in inner rows, adds
       no end taps and silently drops a tap whose site is taken. A footer in
       the bottom row could then lie 27.6 um from a ptap, where LU.2 allows
       15 um.
     - medium
     - The block's flow places taps with its own loop, at both row ends and
       at the pitch in every row, before the footers, which go in the gaps.
     - Routed check on chain32, whose DRC holds Magic's latch-up rules, and
       the unit tests chain32_taps_at_limit and chain32_taps_just_past_limit
       of the flow's own tap check.
   * - R6
     - With the default gmin of 1e-12 S the Snore level of a small lumped
       load fell from 0.90 V to 0.60 V while every row still passed. The
       error would flow into the wake-up start, the choice of V1 and V2 and
       the Eq. 3 table.
     - medium
     - Every deck that settles VVSS sets gmin and abstol at 1e-15 or below.
       The vgnd and modes benches solve their steady states again with gmin
       cut tenfold and print the change of VVSS.
     - Spec rows vgnd_gmin and modes_gmin at both corners (benches/vgnd.sp,
       benches/modes.sp). The lumped figures were not reproduced here. On
       the vgnd bench's load block at tt, 85 C, with the gate at 0 V, ``ngspice
       -b study/probes/snore_solver.sp`` gives a Snore VVSS of 0.590 V at gmin
       1e-15 and 0.500 V at 1e-12.
   * - R7
     - A transient from Active to Snore on a lumped load with the default
       chgtol read 0.937 V at 20 ms against a true 0.894 V, and its settling
       time moved with the print step.
     - medium
     - Steady states come from ``.op``. The latch bench sets chgtol at 1e-18
       and reltol at 1e-4, derives C/g of VVSS from two steady states and a
       charge step, holds each mode for ten times C/g and prints the final
       dV/dt. A hold in which VVSS moves by more than 1 mV over its last C/g
       has not settled, and the bench then prints no count for that mode and
       none for the row.
     - Spec row latch_retained at both corners (benches/latch.sp) and the
       unit tests of the settling check. ``signoff sim
       signoff/deepfooter.toml latch`` gives C/g of 2.28 ms and a final dV/dt
       of 0.0077 V/s in Snore at tt. The lumped figures were not reproduced
       here. On the vgnd bench's load block at tt, ``ngspice -b
       study/probes/snore_solver.sp`` reads 0.590 V at 20 ms with the default
       chgtol and with chgtol 1e-18, as its ``.op`` does, so the error does
       not show at that load.
   * - R8
     - A footer written as nf with the total W falls in another model bin.
       Bare nfet_01v8 at tt, 85 C, with 1.8 V on the drain, leaks 16.5 pA per
       finger written as W 1.50 um with m = 4 or m = 16, but 4.3 pA written
       as nf = 16 with W 24 um, and written as nf = 4 with W 6.0 um it stops
       with a model error. Eq. 3 would be off by a factor of about 4.
     - medium
     - Footers are written as one device of the finger's W with m = N, in the
       CDL and in the study.
     - lvs of every footer; unit tests schematic_refuses_nf and
       schematic_refuses_total_width. The figures are from ``tclsh
       study/probes/footer_bins.tcl`` at gmin 1e-15. At the default gmin the
       same run gives 18.3 pA and 4.4 pA. The figures of the review of the
       plan, 18.6 pA and 4.7 pA, were not reproduced here.
   * - R9
     - Evenly spaced V1 and V2, with wake-up timed from the select edge, put
       the Active to Sleep leakage ratio of a lumped load at 1.12 at ss
       against a limit of 1.1, and below it for V2 above 0.2 V.
     - medium
     - Wake-up is timed from VG crossing VDD/2. The search for V1 and V2 keeps
       every ordering ratio at 1.3 or more at tt and Sleep's VVSS at least
       three times the 10 mV wake-up threshold (row T1).
     - Spec rows leak_active_sleep and even_spacing and the search's table
       (page Bias levels V1 and V2, section Chosen pair). With the chosen V1
       and V2 of 96 mV and 159 mV,
       ``signoff run signoff/deepfooter.toml --only spec`` reads Active over
       Sleep leakage of 1.303 at tt, which passes, and 1.088 at ss, which
       stands on the pending list. The provisional 0.30 V had given 1.013 at
       tt. The lumped figure of the review was not reproduced here.
   * - R10
     - Wake-up energy taken as supply charge times VDD does not measure the
       1/2 C V\ :sup:`2` of Eq. 5 (3.5 times higher from Snore, of opposite
       sign from Sleep). C read from the extracted netlist holds wiring only
       (6 fF against 65 fF of device charge).
     - medium
     - Energy is the integral of v(VVSS) times the footer current, and the
       resupply charge is reported apart. C is the footer's wake-up charge
       divided by VGND.
     - The modes bench prints the footer's energy and the resupply apart, and
       the unit tests modes_snore_wake_by_hand and modes_snore_energy_by_hand
       hold Snore's wake-up time and energy at tt against hand calculations
       (C of 210 fF from the footer's charge). The comparison of Eq. 5 with
       the bench comes with the study.
   * - R11
     - Eq. 4 as converted from the paper gives 0.12 instead of 1 at VGND = 0,
       and Eq. 3 at VG = 0 gives 1.81 V, above VDD.
     - low
     - Eq. 4 is used in the form that follows from Eq. 2, and the erratum is
       recorded. Eq. 3 is clamped to the supply range and marked outside weak
       inversion.
     - Unit tests that Eq. 4 is 1 at VGND = 0 and falls as VGND rises, and
       that Eq. 3 stays within 0 to VDD, brought by the study.
   * - R12
     - A datasheet that names its own commit can never equal its rebuilt
       copy, and the rebuilt check would fail on every landing.
     - medium
     - Datasheets and study tables are made from committed inputs only. They
       name those inputs and the run of their results, never their own
       commit.
     - Rebuilt check on the datasheets, which come with the study.
   * - R13
     - One 0.28 um met2 track and one via1 carry 0.78 mA and 0.29 mA by the
       kit's LEF at 90 C. An inner VVSS column passes 0.30 mA at a 5 % drop,
       so footers above about ten fingers are limited by their VVSS metal.
     - medium
     - VVSS is widened inside footers for two via1 cuts per VVSS column. The
       datasheet states each footer's average-current rating, and the block
       lands VVSS via stacks on a footer at least every five VVSS columns.
     - The widened band is drawn in every footer under drc and lvs. The
       rating comes with the study, against a hand calculation. chain32 lands
       a via2 on every VVSS column of its footers, under its routed check.
   * - R14
     - A footer wider than the 59 sites between taps (55 fingers or more at
       W 1.50 um and L 0.15 um) passes the parameter checks and can never be
       placed.
     - low
     - The generator refuses a footer wider than the gap between taps. A
       larger drive is built as several footers.
     - Unit tests foot_width_limit and build_too_wide_footer_writes_nothing.
   * - B1
     - No cell isolates a gated output. In Snore a low output of a gated
       inv_x1 follows VVSS, which settles at 0.59 V at tt_085C_1v80 and
       0.063 V at ss_115C_1v60, and always-on logic that it drives draws
       crowbar current for as long as Snore lasts. chain32 takes its gated
       output straight to the port out.
     - high
     - The fix goes into an always-on isolation cell (NAND or AND with an
       enable, sources on VSS) that draws no static current at any VVSS level
       on its data input, and into its use on chain32's out port.
     - The case holds at tt. ``ngspice -b study/probes/snore_output.sp``
       (extracted inv_x1 with its output low on the load block's own VVSS,
       read by the kit's inv_1, tt, 85 C) gives 4.5 pA in the receiver in
       Active and 0.90 uA in Snore, where VVSS settles at 0.590 V and the
       receiver still reads a low. The Snore levels are vvss_at_0v_v of
       ``signoff sim signoff/deepfooter.toml vgnd`` at each corner. The
       isolation cell iso_x1 is built, and the specification row iso_static
       holds it on the iso bench (A swept from 0 V to VDD with E low) to at
       most 1 nA. ``signoff sim signoff/deepfooter.toml iso`` gives 0.0106 nA
       at tt_085C_1v80 and 0.0295 nA at ss_115C_1v60, and a plain inverter
       in its place draws 12.1 uA (unit test iso_plain_inverter_fails).
       chain32's out port passes iso_x1, enabled by the port iso_n, and an
       aobuf_x4 (routed check).
   * - B2
     - Liberty shows V1, V2, VG and the footer's G as ordinary logic pins, so
       a place-and-route tool may buffer them. In Sleep a buffer reads V2 as
       0 and drives the footer gates to 0 V, which turns Sleep into Snore and
       loses state. LVS, the logic check and the modes bench all still pass.
     - high
     - V1, V2 and VG of modesel4 and G of the footers are marked
       ``is_analog : true`` in Liberty. The block's flow must still set
       dont_touch on these nets and stop if one of them carries a buffer.
     - The case holds. ``ngspice -b study/probes/buffered_bias.sp`` (the
       kit's buf_4 on a V2 of 0.25 V, tt, 85 C) drives its output to 8 nV.
       The Liberty part is in lib/. chain32's flow sets dont_touch on v1, v2
       and VG and stops when any other pin is on them. In the unit test
       chain32_flow_buffer_on_vg, two inv_x1 in series on VG stop it.
   * - B3
     - The footers were to be declared fine_grain, which describes a macro
       that gates its own internal supply. A separate switch that gates
       other cells' supply is coarse_grain with VVSS as an output pin, so a
       power-aware tool could not map a footer switch onto foot_x16.
     - medium
     - The footers are declared coarse_grain, with VVSS an internal ground of
       direction output and a dc_current table, keeping switch_function and
       pg_function.
     - liberty check of ``signoff run`` (OpenSTA and Yosys read the files);
       unit test footer_figures_by_second_simulation holds the dc_current
       table against the footer bench.
   * - T1
     - The search for V1 and V2 asked every ordering ratio to be at least 1.3
       at both corners. At ss_115C_1v60 the load block leaks 682.0 pA in
       Active and 590.6 pA in Snore, a ratio of 1.155, so no pair exists, and the
       search would return nothing or drop the bound without notice.
     - high
     - The bounds depend on the corner. At tt every ordering ratio must be at
       least 1.3 and Sleep's VVSS above 30 mV. At ss only strict order of
       leakage and wake-up is asked, and among the pairs that meet the tt
       bounds the search takes the one with the largest smallest ratio at ss.
     - ``tclsh study/bias/search.tcl`` on the sweeps of
       ``tclsh study/bias/sweep.tcl`` at both corners (doc/bias.rst). Of 7381
       pairs, 265 meet the bounds, and the search chose 96 mV and 159 mV.
       Unit tests in tests/test_bias_search.tcl hold each bound and the
       order of choice. ``signoff run signoff/deepfooter.toml --only spec``
       passes leak_order and wake_order at both corners with the pair. The
       figures of the case are from ``tclsh study/probes/mode_leakage.tcl -levels
       study/probes/levels_first_choice.sp``,
       with the footer gate held by an ideal source at 0 V, 0.15 V, 0.30 V
       and VDD.
   * - T2
     - The sign-off command lets a failing row stand on three records
       whichever corner failed. With V2 at 0.30 V, Active over Sleep leakage
       at tt is 1.013 (315.8 pA against 311.8 pA), a miss that could then have
       stood at a release. Once vgnd_span was excused, a footer whose gate
       never moves would pass vgnd_monotonic with a flat curve. Strict order,
       which holds at ss (590.6, 622.7, 675.4 and 682.0 pA with the gate at
       0, 0.15 and 0.30 V and at VDD), was enforced by nothing.
     - high
     - The span and ratio rows are split into a tt row and an ss row with the
       same limit, and only an ss row may carry records. New rows leak_order
       and wake_order count the modes out of order (max 0, both corners), and
       vgnd_span_floor asks 10 mV of span at both corners.
     - The locked rows as ``signoff run`` judges them. vgnd_span passes at tt,
       vgnd_span_ss stands on the pending list (row L7), and vgnd_span_floor,
       leak_order and wake_order pass at both corners. The figures are
       from ``tclsh study/probes/mode_leakage.tcl -levels
       study/probes/levels_first_choice.sp``.
   * - T3
     - The records of attempts were to be made from the modes bench before V1
       and V2 were chosen. Every figure moves with them (Sleep leakage at ss
       is 675.4 pA with the gate at 0.30 V and 622.7 pA at 0.15 V), and the
       sign-off command only checks that three different files exist, so
       stale records would keep rows standing.
     - medium
     - The search runs before the records. Each record names V1, V2 and its
       deck, and a unit test fails when a record's figures differ from a
       fresh run of its deck.
     - Fifteen records in study/attempts/, three for each row that misses at
       ss with the chosen pair, each naming V1, V2 and its deck. The four
       modes rows try a footer at L 0.50 um, foot_x2 and an isolated p-well,
       and vgnd_span_ss tries the same footer, pfet_01v8 pull-ups and the
       isolated p-well. The unit tests in tests/test_attempts.tcl run each
       deck again under its row's bench at both corners and fail on a figure
       that moved by more than 1e-4 of itself, on levels that differ from
       benches/levels.sp, on a record for a tt row and on a bench other than
       modes and vgnd. The figures of the case are from
       ``tclsh study/probes/mode_leakage.tcl -levels
       study/probes/levels_first_choice.sp``.
   * - L1
     - The tap's implants met the neighbours' at the frame's implant edge, and
       NSDM and PSDM corners of the tap and its neighbours touched at a point
       (KLayout nsdm.1, nsdm.2, psdm.1 and psdm.2). A second layout that
       stopped the tap's implants short of the rails failed the same way
       where taps stood on a diagonal in neighbouring rows.
     - high
     - The ptap and ntap sit on islands of the opposite implant, ringed above
       and below by bands of the frame's implant 0.38 um tall.
     - drc and abutment checks of ``signoff run``; unit test layers_tap_islands.
   * - L2
     - At the end of a row the tap's ntap was not enclosed by n-well by
       0.18 um (Magic diff/tap.10).
     - high
     - The tap's n-well reaches 0.04 um past each side.
     - drc and abutment checks of ``signoff run``.
   * - L3
     - Where a footer, a cell without the footer's lower NPC and a flipped
       footer met, the footers' NPC touched at a corner (KLayout npc.1 and
       npc.2 in the abutment array).
     - high
     - Every cell draws NPC along its bottom edge up to 0.27 um.
     - drc and abutment checks of ``signoff run``.
   * - L4
     - Magic 8.3.629 dropped all but the first rectangle of some mask hints,
       so the tap lost its implant islands and most cells their NPC strip,
       while drc and abutment still passed on the cells built at that time.
       Setting every hint twice in turn still left the fill cell, which has
       no device, without its NPC strip, because a hint set just after
       another one lost its second rectangle.
     - high
     - Every mask hint is set after the cell's last device is made. Setting
       each hint twice in a row, in two passes, was the first fix, and row
       L10 replaced it by passing each coordinate as a word of its own.
     - Unit tests layers_logic_cell_bands, layers_footer_bands and
       layers_tap_islands read the bands back from the GDS of every built
       cell.
   * - L5
     - A folded device at L 0.15 um (nf above 1) gets poly contacts on
       alternate ends, so modesel4 could not share diffusion between fingers
       with one contact row.
     - low
     - modesel4 is built from single-finger devices, 1.00 um apart, with the
       gates of a transmission gate's NMOS and the other gate's PMOS on one
       poly where their select signals agree.
     - drc, abutment and lvs of modesel4.
   * - L6
     - With VVSS on the outer contact columns of a footer, the off-current
       per finger at ss_115C_1v60 was 23.3 pA in foot_x2 and 18.1 pA in
       foot_x16, a spread of 29 % against the limit of 10 %, because the
       outer VVSS junctions weigh more in a small footer.
     - high
     - VSS takes the outer columns and VVSS the inner ones, so that every
       finger carries half of one VVSS junction.
     - Spec row ioff_spread at both corners (footer bench). ``signoff run
       signoff/deepfooter.toml --only spec`` gives a spread of 0.006 % at
       ss_115C_1v60. The figures before the fix belong to the earlier layout
       and were not measured again here.
   * - L7
     - On the load block (foot_x4 and 77 inv_x1), steady VVSS with the footer
       gate at 0 V is 0.59 V at tt_085C_1v80 but only 0.063 V at
       ss_115C_1v60, against the span row's 0.2 V. Without the footer it is
       still only 0.068 V at ss_115C_1v60, so the footer is not the cause.
       At the slow, hot corner the off pfet_01v8_hvt pull-ups feed VVSS less
       than the load's own NMOS and VVSS junctions take from it.
     - high
     - None chosen, because each cure changes the plan. With pull-ups of
       pfet_01v8 in place of pfet_01v8_hvt, same geometry, Snore VVSS is
       1.30 V at ss_115C_1v60, 1.33 V at ss_085C_1v60 and 1.54 V at
       tt_085C_1v80, at the cost of Active leakage. The row stands on the
       pending list with its figures.
     - Spec rows vgnd_span at tt and vgnd_span_ss at ss (vgnd bench). The
       figures with and without the footer, for either pull-up, are from
       ``tclsh study/probes/pullup_threshold.tcl``, which runs
       study/probes/vgnd_without_footer.sp at each corner. The three
       attempts of study/attempts/vgnd_span_ss/ put the span at ss at
       0.059 V (footer at L 0.50 um), 1.299 V (pfet_01v8 pull-ups, with
       Active leakage of 135774 pA against 682.0 pA) and 1.592 V (isolated
       p-well, 3812.3 pA).
   * - L8
     - Footers generated at some drives failed KLayout's npc.2 (NPC spacing
       below 0.27 um), among them the README's example of 24 fingers of W
       1.20 and L 0.25 um, and 3 fingers of W 1.00 and L 0.20 um. Gencell's
       NPC around the upper gate contacts stood within 0.27 um of the
       contact row's NPC band whenever W put those contacts near it, at L
       0.15 um as well as above.
     - high
     - The footer's NPC around its upper gate contacts is joined to the
       contact row's band when the gap would be below the spacing rule.
     - The sweep configuration's drc on the 22 footers of the sweep list,
       which holds every footer that failed; unit tests of the footer's NPC
       bands in tests/test_foot.tcl and tests/test_foot_layout.tcl.
   * - L9
     - The width rule of the footer gave 44 sites for FINGERS=15 W=0.59
       L=1.00, whose layout was read as 23 sites wide, and the generator
       stopped. Magic saves the .mag in 10 nm units without a magscale line
       when every coordinate lies on that grid, and the device reader took
       those units for 5 nm.
     - medium
     - The device reader honours magscale, and the layout of that footer is
       44 sites wide, as the rule says.
     - foot_n15_w059_l100 in the sweep list; unit tests of the reader on
       .mag files with and without magscale.
   * - L10
     - iso_x1 lost the NPC strip along its bottom edge, although every mask
       hint was set twice in two passes (row L4). The layers test found it.
     - high
     - frame::apply_hints passes each coordinate of a hint to ``property``
       as a word of its own, once for each hint, and Magic then keeps every
       hint. The other cells' geometry is unchanged by the change.
     - layers_logic_cell_bands on every cell's GDS.
   * - L11
     - Gencell's own n-well around a PMOS reaches 0.18 um past the diffusion,
       and past the cell edge when the diffusion stands nearer than that to
       it (15 nm in an early iso_x1, and 5 and 15 nm in buf_x4's finger row).
       The sign-off drc, lef and abutment checks passed that iso_x1, and only
       the layers test found it.
     - medium
     - A PMOS diffusion keeps 0.18 um from the side edges, and the PMOS of a
       finger row are drawn without gencell's n-well, inside the frame's.
     - layers_logic_cell_bands; cell_names_one_layout_across_library, since
       the well-less PMOS takes a subcell name of its own.
   * - L12
     - A Tcl error in a generator file left Magic's exit status at 0, so the
       build rule went on without a layout, and the extraction stopped later
       on a missing GDS.
     - low
     - Each build rule deletes its GDS and LEF first and stops, with Magic's
       error, when either is missing afterwards.
     - The Makefile rules of the library, the sweep and ``make foot``.
   * - L13
     - With buffers in the library, repair_design in chain32's flow may
       insert a buffer on any net. The flow knows no power domains, so a
       gated buf_x4 could land on an always-on net such as s1 or the
       output after iso_x1, and stop driving it in a low-power mode.
     - medium
     - repair_design runs after placement, between two runs of the
       analog-net check, and the flow stops, naming the cells, if repair
       inserts any. In chain32 it inserts none.
     - Unit test chain32_flow_repair_inserts (an inv_x1 driving forty
       inputs stops the flow); routed check of chain32.
   * - L14
     - ``make foot`` with a name of the sweep list and other parameters
       wrote over the sweep's extracted netlist, characterisation data and
       log, and the next ``make sweep`` wrote the sweep's Liberty from the
       wrong footer (leakage with G low 34.4 pW in place of 10.9 pW) while
       every check of the sweep still passed. A refused or stopped rebuild
       left old views beside new ones.
     - high
     - ``make foot`` builds every view, the extraction, the
       characterisation and the logs in build/foot/NAME.work and renames it
       to build/foot/NAME only when the set is whole, removes an earlier
       build of NAME first, and refuses the names of the sweep list and the
       library's form foot_xN by one rule in gen/foot_limits.tcl.
     - tests/test_make_foot.tcl, among them make_foot_sweep_name_refused,
       make_foot_builds_in_its_own_folder (the sweep's files keep their
       times and sizes) and make_foot_refused_rebuild_leaves_no_earlier_view.
   * - L15
     - The characteriser took each arc's static power from one sample of the
       supply current 10 ps before the end of each half. The trapezoidal
       method leaves that current flipping sign from step to step for
       nanoseconds after an edge (54 nW against a true 6.7 pW in inv_x1), so
       inv_x1's fall_power at 0.12 ns and 5 fF lay 8 % below a deck at 1 ps,
       the first row of fall_power was uneven across the loads, and
       modesel4's select arcs lost up to 57 fJ where a heavy load was still
       charging.
     - medium
     - The energy is the trapezoidal sum of the drawn power, in which the
       flipping cancels, and the static power comes from operating points of
       the states on either side of the input's crossing.
     - energy_inv_x1_by_second_simulation (benches/hand/inv_energy.sp at a
       1 ps step, within 0.03 fJ), energy_compare_sampled_static_refused,
       char_arc_static_spans_each_half; arcs check of every cell.
   * - L16
     - The footers' Liberty held negative leakage with G high (-0.78 to
       -18.7 aW), which is round-off of a true zero: the models have no gate
       current and every junction sits at 0 V.
     - low
     - Leakage is resolved to abstol times VPWR, which line 2 of each
       Liberty file states; a figure within that of zero is written as 0,
       and one further below zero stops the run.
     - char_footer_on_leakage_by_second_simulation
       (benches/hand/footer_on_leakage.sp), char_leakage_resolution_limits,
       char_footer_negative_leakage_written_as_zero.
   * - L17
     - After a change of signoff/sweep.list, ``make sweep`` routed the
       committed netlist and the configuration ran the committed bench, both
       of the old list, so the block stopped on an unknown footer and the
       bench placed none of the new ones. A list whose footers fit in one row
       then stopped in pdngen, because the met5 straps need 7.8 um of core
       height.
     - medium
     - ``make sweep`` and ``make check`` use the netlist, bench and
       configuration generated from the list, and the committed copies are
       only compared by the rebuilt check. The block flow makes two rows at
       least.
     - sweep_changed_list_reaches_block and
       sweep_changed_list_of_two_rows_reaches_block build a changed list in
       a copy of the project up to the routed block.
   * - L18
     - The level sweep of the bias search ran ngspice without HSPICE
       compatibility, which the sign-off command sets, so the bias page's
       figures at ss_115C_1v60 lay 0.1 to 0.5 % above the modes table's.
     - low
     - The sweep runs with ``ngbehavior=hsa``; its leakage now equals the
       modes bench's, and the chosen pair did not move.
     - ``tclsh study/bias/sweep.tcl`` and ``tclsh study/bias/search.tcl``
       at both corners (doc/bias.rst).
   * - L19
     - Leaving Sleep moved S0 through the select inverter and MH's pull-up,
       so Sleep woke later than Dream from the select edge at both corners.
     - high
     - S0 drives the output gates and S1 the inner ones.
     - Spec row wake_order_select.
   * - U1
     - rdff_x1 with RETN wired straight to the slave's gating: CLK rises with
       RETN low, so the slave stays closed and Q keeps 0, then RETN rises
       while CLK is still high and the slave opens at once, so Q takes D.
       The ff group says that Q waits for the next rising edge, and the arcs
       check builds exactly this race for the hold of RETN.
     - high
     - RETN passes an always-on latch that is open while CLK is low before
       it reaches the slave's gating, as in a clock-gating cell.
     - Arcs check of rdff_x1 (setup and hold of RETN against CLK). Not built
       yet: rdff_x1 stands on the pending list.
   * - U2
     - A fault that moves the slave latch of rdff_x1 to VVSS is never caught
       by a count of the states kept in Snore, Dream and Sleep, because a
       cross-coupled pair on the load's VVSS keeps both states in every mode
       at both corners (Snore VVSS 0.596 V at tt_085C_1v80, 0.063 V at
       ss_115C_1v60), and Q moves by 0.5 % of VDD.
     - high
     - The retention bench also sleeps once with VVSS driven to VPWR, the
       full loss of the gated supply, and counts the states read back.
     - Spec rows rdff_retained_off and rdff_q_excursion; fault gated_slave.
       Not built yet: the rows, the bench and the fault stand on the pending
       list.
   * - U3
     - With modesel4, iso_x1 and aobuf_x4 kept from synthesis and only
       inv_x1, buf_x4 and tie left, ABC cannot map a two-input function and
       stops on an assertion, so a mapping test would fail on the clean
       library. A multiplexer alone maps to NAND and inverters once a NAND
       exists, so it would not catch a selector left usable.
     - high
     - The mapping test lands with the NAND and NOR cells, and its netlist
       holds modesel4's own function beside an AND. A Yosys error fails the
       test.
     - The mapping test and the fault usable_selector. Not built yet: both
       stand on the pending list.
   * - U4
     - Yosys reads the ff group of rdff_x1, whose next state is
       (D&RETN)|(IQ&!RETN), as a flip-flop with an enable. It wires a
       counter's enable to RETN and ties the LFSR's RETN high, the RETN port
       drives nothing, and the routed LVS, which compares against that
       netlist, passes.
     - high
     - Blocks are mapped with ``dffunmap -ce-only`` before ``dfflibmap``, so
       every RETN comes out tied high, and the block flow connects every
       RETN pin to the buffered RETN net and stops if one is on another net.
     - A unit test of the block flow with a RETN planted on a data net. Not
       built yet: counter16 stands on the pending list.
   * - U5
     - The plan's table of CI time summed to 34 to 44 minutes, had no row
       for the sweep, the study or the datasheets, and the second release
       adds a corner, five cells and a block. A transistor-level run of
       counter16 alone could take 10 minutes.
     - high
     - The estimate is replaced by the measured time of .ci/run on two
       cores, which each issue reports. A step that would take the run past
       45 minutes moves its longest own run into ``make study``, where
       counter16's transistor-level run belongs.
     - The time of .ci/run on two cores in each closing note.
   * - U6
     - A VVPWR track on met2 at y = 4.11 to 4.39 um would short modesel4's
       V2 wire (x 3.40 to 3.54 um, y 1.93 to 4.55 um) and an inner pad, and
       pass 0.09 um from V1's pad, against met2's spacing of 0.14 um.
     - medium
     - modesel4 is routed again before the track is added, and a unit test
       keeps y = 3.97 to 4.53 um free of met2 in every cell.
     - drc of modesel4 and the unit test of the band. Not built yet: the
       track stands on the pending list.
