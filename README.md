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

    make                 # every cell's layout, LEF, schematic, Liberty and Verilog views, and the
                         # routed block chain32, into build/
    make check           # the sweep, study and datasheets, the unit tests, then both sign-off runs
    make update          # copy the views just built over the committed ones
    make foot FINGERS=24 W=1.20 L=0.25 NAME=foot_n24_w120_l25
    make sweep           # the footers of signoff/sweep.list, which make check judges too
    make picture         # doc/chain32.png from the routed block's GDS
    make study           # the study's tables (doc/study.rst) into build/study/
    make datasheets      # a datasheet of every cell into build/datasheets/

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
`signoff run signoff/deepfooter.toml` and `signoff run signoff/sweep.toml`. Its last line is the
verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
signoff/pending.

`make check` is the test command, and `.ci/run` calls it. It runs the unit tests, then
`signoff run signoff/deepfooter.toml` on the library and `signoff run signoff/sweep.toml` on
the footers of the sweep list.
