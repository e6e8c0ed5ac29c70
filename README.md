# deepfooter

deepfooter is a SKY130 standard-cell library for power gating with several sleep modes. A footer
switch connects the virtual ground VVSS of a gated row to the true ground VSS, and its gate is driven
to one of four levels, one per mode, as in "Power Gating with Multiple Sleep Modes". Every cell is
generated in Tcl by Magic 8.3 from the sky130A device generators.

| cell | function |
|---|---|
| tap | ptap to VSS and ntap to VPWR, one site wide |
| fill | rails, wells, implants and the VVSS track, one site wide |
| inv_x1 | gated inverter, NMOS source on VVSS |
| modesel4 | always-on selector of the footer gate level: 0 V, V1, V2 or VPWR from S1 and S0 |
| buf_x4 | gated buffer, NMOS sources on VVSS |
| aobuf_x4 | always-on buffer, NMOS sources on VSS |
| tie | always-on tie cell, HI at VPWR and LO at VSS from a cross-coupled pair |
| iso_x1 | always-on isolation cell, X = A & E, which draws no current from A at any level while E is low |
| foot_x2, foot_x4, foot_x8, foot_x16 | footer switches of 2 to 16 fingers of nfet_01v8, W 1.50 um, L 0.15 um |

The reference manual is in doc/: the cell template, a datasheet for each cell (doc/cells/, generated
from the committed views and results tables), the Liberty and Verilog views, the sleep modes, the
choice of the bias levels V1 and V2, the footer sweep, the routed block chain32, the study (the
paper's closed forms, the leakage split, the footer sizing guide and the comparison with the kit's
cells) and the design review. Items that are not built or not met yet are listed in signoff/pending.

## Building

| command | what it does |
|---|---|
| `make` | every cell's layout, LEF, footer schematic, Liberty and Verilog views, and the routed block chain32, into build/ |
| `make cells` | the layout (GDS and .mag) and LEF of every cell |
| `make views` | the LEF of every cell and the site, and the footers' CDL schematics |
| `make char` | the Liberty files at both corners and the Verilog models, from the extracted netlists |
| `make block` | the routed block chain32 (odb, DEF and GDS) |
| `make check` | the sweep, study and datasheets, the unit tests, then both sign-off runs |
| `make test` | the unit tests (tests/run.tcl), after building what `make` builds |
| `make update` | copy the views, tables and pages just built over the committed ones |
| `make foot FINGERS=24 W=1.20 L=0.25 NAME=foot_n24_w120_l25` | one footer at any drive, below |
| `make sweep` | the footers of signoff/sweep.list and their routed block, which make check judges too |
| `make study` | the study's tables (doc/study.rst) into build/study/ |
| `make study-split-sizing` | the leakage split and the footer sizing guide alone |
| `make study-kit` | the comparison with the kit's cells alone |
| `make datasheets` | a datasheet of every cell into build/datasheets/ |
| `make picture` | draws doc/chain32.png again from the routed block's GDS, over the committed picture |
| `make clean` | removes build/ |

Only the footers' CDL schematics are generated (by cells/schematic.tcl from their fingers, W and
L). The other cells' schematics in cells/ are written as CDL sources.

Every build works in build/, in folders of its own:

| folder | contents |
|---|---|
| build/gds, build/mag, build/lef, build/cdl | the cells' layout, LEF and generated schematics |
| build/extracted | netlists with parasitics from `signoff extract`, which the characteriser and the study simulate |
| build/char/CORNER | the characterisation decks and measurements of each cell |
| build/lib, build/verilog | the Liberty files and Verilog models |
| build/chain32 | the routed block chain32 |
| build/sweep | every view of the sweep's footers, its configuration, bench, netlist and routed block |
| build/foot/NAME | every view of one footer that `make foot` built |
| build/study, build/attempts | the study's runs and tables, and the runs of the recorded attempts |
| build/datasheets | the datasheets |
| build/work, build/log | work folders of single builds, and their logs |
| build/signoff | the reports of `signoff run` |

The build needs Magic, Netgen, KLayout, ngspice and OpenROAD on PATH, the KLayout Python module
for `python3` (or for `$(PYTHON)`), and the sky130A kit under `$PDK_ROOT`. Every goal but
`make clean` and `make datasheets` stops at once when PDK_ROOT is not set or holds no folder
sky130A.
Plain `make` also needs the sign-off command `signoff` on PATH, because the characteriser simulates
the netlists that `signoff extract` writes into build/extracted/.

`make foot` builds one footer at any drive into build/foot/NAME/: its layout (GDS), LEF, CDL
schematic, Liberty at tt_085C_1v80 and ss_115C_1v60 and Verilog model in the folders gds, lef,
cdl, lib and verilog, with the extracted netlist, the characterisation runs and the logs beside
them. A footer has FINGERS of nfet_01v8 of width W and length L, in um on a 0.01 grid:

| parameter | range |
|---|---|
| FINGERS | 1 or more, written without a leading 0, as many as fit between taps (54 at L 0.15, 20 at L 1.00) |
| W | 0.42 to 1.75; at most 1.50 for two or more fingers with L below 0.26 |
| L | 0.15 to 1.00 |

NAME is foot_ followed by lower-case letters, digits and _. Names of the form foot_xN are kept for
the library's footers, and the names of signoff/sweep.list belong to the sweep, so make foot
refuses both and leaves their files alone. A refused parameter is reported with the limit it
breaks (for a footer too wide, the most fingers that fit at its L).

The footer is built in build/foot/NAME.work/, which takes the place of build/foot/NAME/ only when
every view is written. Any earlier build of NAME is removed when the run starts, so a refused or
stopped run leaves no views of NAME, and a stopped run leaves its logs in the work folder. The
first line of the LEF, CDL, Liberty and Verilog views names FINGERS, W and L. A footer built this
way is not signed off until it is added to signoff/sweep.list, as the reference manual's page
Footer sweep says.

`make update` copies the LEF views into lef/, the footers' CDL schematics into cells/, the Liberty
files into lib/ and the Verilog models into verilog/, the sweep's generated configuration and
bench into signoff/ and benches/, the study's tables, the comparison with the kit's cells among
them, into doc/ and the datasheets into doc/cells/. The sign-off runs' rebuilt checks compare each
of these with a fresh build.

## Sign-off

The project needs the sign-off command `signoff`, which `make check` runs as
`signoff run signoff/deepfooter.toml` and `signoff run build/sweep/sweep.toml`. Its last line is
the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in signoff/pending, and `signoff` then exits 0, as it does on a pass.

The library's run ends in `SIGNOFF OPEN`. Five rows of the specification at ss_115C_1v60
(vgnd_span_ss, leak_dream_snore_ss, leak_sleep_dream_ss, leak_active_sleep_ss and
wake_snore_dream_ss) are missed there, because the gated cells' junctions to the substrate leak
around any footer, and they stand in signoff/pending with their figures and recorded attempts.
The cells, rows and faults of the second release that are not built yet stand there too. The
sweep's run ends in `SIGNOFF PASS`.

`make check` is the test command, and `.ci/run` calls it. It runs the unit tests, then
`signoff run signoff/deepfooter.toml` on the library and `signoff run build/sweep/sweep.toml` on
the footers of the sweep list, with the configuration that `make sweep` generates from the list
(signoff/sweep.toml is its committed copy, which the rebuilt check compares). It exits 0 on
`SIGNOFF OPEN`, so a green `make check` is not a sign-off of the library.
