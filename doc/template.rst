Cell template
=============

Every cell of deepfooter is drawn on one template, which fixes the site, the
rails, the virtual ground track, the wells and implants, the gate contact row
and the device bands. Coordinates are in um from the cell's lower-left corner,
in the unflipped (N) orientation. The generator holds each constant as one
variable in ``gen/template.tcl``, and the tables name that variable where one
exists.

Site and frame
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - constant
     - value
     - variable
   * - site
     - ``dfcore``, 0.46 x 5.44, CLASS CORE, SYMMETRY Y
     - ``site_name``, ``site_width``, ``cell_height``
   * - cell width
     - a whole number of sites
     -
   * - horizontal tracks
     - 16, track k centred on y = 0.17 + 0.34 k
     - ``track_pitch``
   * - supply rails
     - met1, 0.96 wide, full width, VSS centred on the bottom edge and VPWR
       on the top edge
     - ``rail_width``
   * - VVSS track
     - met2, centred on y = 1.19 (track 3), 0.28 wide, full width in every
       cell
     - ``vvss_y``, ``vvss_width``

Rows are flipped about their rails, and two rows share each rail. The VVSS track
runs through every cell, including always-on cells, taps and fill, where it is
a feed-through connected to nothing. The track is therefore continuous along
any row, and no vertical met2 route can cross a row at the track.

Every cell's LEF names the site ``dfcore`` and declares SYMMETRY X Y. Its class
is CORE, except for the tap, which is CORE WELLTAP. The ports are ordered as in
the subcircuit line of the cell's schematic.

Wells, implants and markers
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - layer
     - extent in y
     - variable
   * - n-well
     - 2.39 to 5.63
     - ``nwell_bottom``, ``nwell_top``
   * - NSDM and PSDM
     - NSDM from the bottom edge to 2.60, PSDM from there to the top edge
     - ``implant_edge``
   * - HVTP
     - 2.545 to the top edge
     - ``hvtp_bottom``
   * - NPC, contact row
     - 2.215 to 2.585
     - ``npc_bottom``, ``npc_top``
   * - NPC, bottom strip
     - the bottom edge to 0.27
     - ``npc_edge_top``

Every layer in this table is drawn across the full cell width, the n-well as a
rectangle and the others as Magic mask hints (``MASKHINTS_NSDM``,
``MASKHINTS_PSDM``, ``MASKHINTS_HVTP`` and ``MASKHINTS_NPC``). The generator
sets each hint once, after the cell's last device is made, and passes every
coordinate to ``property`` as a word of its own. Magic 8.3.629 can drop all but
the first rectangle of a hint whose coordinates come as one word, depending on
what was set before. Setting each hint twice in a row, in two passes, had
kept the rectangles of the earlier cells, but iso_x1 still lost the NPC strip
along its bottom edge, and the tap lost two of its PSDM bands when each hint
was set once as one word.
Abutted cells therefore share one edge on each layer, and no notch or narrow gap
can appear between them. The n-well reaches past the top edge to merge with the
well of a row flipped about VPWR. The tap cell is the one exception to these
extents (see `Tap cell`_).

The NPC strip along the bottom edge is drawn in every cell because of the
footers. A footer with gate contacts below its diffusion extends their NPC down
to its bottom edge (see `Footer`_). Without the strip, the abutment check found
npc.1 and npc.2 errors where a footer, a cell without that NPC and a flipped
footer met, because the two footers' NPC touched at a corner. With the strip,
the footer's NPC always joins a band that runs the length of the row. The
strip is as wide as the minimum NPC width, so it is legal on its own at the
bottom of an unflipped row.

The unit tests layers_logic_cell_bands, layers_footer_bands and
layers_tap_islands read the GDS of every built cell (tap, fill, inv_x1,
modesel4, buf_x4, aobuf_x4, tie, iso_x1, foot_x2, foot_x4, foot_x8 and foot_x16) with KLayout. On each layer of the
table they find the strips that the layer covers across its whole width and
compare them with the extents above, taking the cell's width from the SIZE of
its LEF. The tap's islands (see `Tap cell`_) and the footers' lower NPC (see
`Footer`_) are held in the same way. Beside the strips, the tests accept only
the NPC that gencell draws around a footer's upper gate contacts, from 2.14 up
to the contact row. A missing GDS, LEF or layer fails them, and
layers_cover_every_cell fails when the build names a cell that they do not
read.

Gate contact row
----------------

Poly contacts of logic gates are licon squares of 0.17 (``licon_size``),
centred on y = 2.40 (``contact_row_y``). The row lies in the NSDM region,
between the NMOS and PMOS bands, and the template keeps the following
distances.

.. list-table::
   :header-rows: 1
   :widths: 40 16 28 16

   * - distance
     - kit minimum
     - variable
     - template
   * - licon to N diffusion
     - 0.19
     - ``licon_to_ndiff``
     - 0.265
   * - licon to P diffusion
     - 0.235
     - ``licon_to_pdiff``
     - 0.24
   * - licon to the PSDM edge (licon.9)
     - 0.11
     - ``licon_to_psdm``
     - 0.115
   * - N diffusion to n-well
     - 0.34
     - ``ndiff_to_nwell``
     - 0.34
   * - n-well enclosure of P diffusion
     - 0.18
     - ``nwell_over_pdiff``
     - 0.335

The kit's KLayout deck does not check licon.9 against a drawn implant. The
generator therefore computes the three contact distances
(``template::contact_clearances``) and refuses to build any cell when one falls
short (``template::check_contact_row``), and a unit test holds them.

PMOS devices are drawn without gencell's poly contacts (topc 0, botc 0), and the
cell runs their poly down to the contact row. Gencell draws the poly contacts of
a folded device whose L is below 0.26 (``l_interleaved`` in
``gen/foot_limits.tcl``) on alternate ends of its fingers, whatever topc and botc
say. A folded PMOS at the minimum length is therefore drawn as parallel
single-finger devices, and a folded NMOS at such a length keeps its contacts
below the diffusion and uses the raised band below.

Device bands
------------

.. list-table::
   :header-rows: 1
   :widths: 50 22 28

   * - device
     - y range
     - variable
   * - NMOS
     - 0.30 to 2.05
     - ``nmos_bottom``, ``nmos_top``
   * - folded NMOS with gate contacts below its diffusion
     - 0.55 to the top of the NMOS band
     - ``nmos_bottom_folded``
   * - PMOS
     - 2.725 to 5.14
     - ``pmos_bottom``, ``pmos_top``

An NMOS diffusion ends at the top of its band and a PMOS diffusion starts at
the bottom of its band. The widest finger of either type is the height of its
band. Logic pull-ups are pfet_01v8_hvt, which the HVTP hint covers, and
pull-downs are nfet_01v8. Gencell draws a device's own n-well 0.31 below a PMOS
diffusion, which ends at 2.415, above the frame's n-well edge, and 0.18 beside
it. A PMOS diffusion therefore keeps at least 0.18 from the left and right
cell edges, more than the diffusion clearance below, so that its n-well stays
inside the cell.

Finger rows
~~~~~~~~~~~

A logic device of more than one finger is drawn as a row of single fingers
(``cells::fingers``). Each finger is an NMOS under a PMOS on one gate, as in a
single column, and neighbouring fingers share a contact column, so the gates
stand 0.44 apart. The gates stay separate down to the contact row, where a poly
bar as tall as a gate pad joins them (``cells::gate_bar``), and one gate pad
beside the last gate contacts the bar. Every finger of a row has the same N
and P widths, each from 0.42 up to the height of its band, and the generator
refuses other counts and widths (``cells::fingers_check``).

Two fingers of different widths cannot share a contact column at this pitch.
The end of the narrower finger's gate would stand beside the wider finger's
diffusion, which needs 0.075 of space from it (poly.4), while the wider finger
needs 0.25 of diffusion beyond its own gate (poly.7). The gate spacing would
have to be 0.475 instead of 0.44.

The PMOS of a finger row are made without gencell's own n-well, which reaches
0.18 past their diffusion and, in a row that starts within 0.18 of a cell
edge, past that edge. The frame's n-well covers them.

Pins and side clearances
------------------------

Signal pins are li1 rectangles on vertical tracks at x = 0.23 + 0.46 j
(``pin_offset``, ``template::pin_track``). Drawn shapes keep the clearances
below from the left and right cell edges. The rails, the VVSS track and the
layers of the previous section run full width and are exempt.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - layer
     - clearance
     - variable
   * - diffusion
     - 0.135
     - ``edge_diff``
   * - poly
     - 0.105
     - ``edge_poly``
   * - li1
     - 0.085
     - ``edge_li``
   * - met1
     - 0.07
     - ``edge_met1``

Supplies
--------

Every cell has the supply pins VPWR, VSS and VVSS.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - pin
     - drawn as
     - body joined through the row's taps
   * - VPWR
     - the met1 rail on the top edge
     - the n-well
   * - VSS
     - the met1 rail on the bottom edge
     - the substrate
   * - VVSS
     - the met2 track
     - none

VPWR and VSS are joined ports. Inside a cell the rail and the n-well or
substrate are separate pieces that carry the same label, and the row joins them
through its taps. Only the tap contains well and substrate contacts. PMOS
bodies are the n-well and NMOS bodies are the substrate in every cell, gated
cells included. Gated cells tie their NMOS sources to VVSS, and always-on cells
tie them to VSS. VVSS never touches the substrate.

Tap cell
--------

The tap is one site wide (``tap_sites``). It holds a ptap on the VSS side and an
ntap on the VPWR side, both on the first pin track, and ties each to its rail
with li1 and an mcon. The ptap sits on an island of PSDM in the frame's NSDM,
and the ntap on an island of NSDM in the frame's PSDM. Each island is ringed
above and below by a band of the frame's own implant 0.38 tall
(``tap_implant_band``), the minimum NSDM and PSDM width and spacing, and runs
to both side edges, where it abuts the neighbours' opposite implant.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - y range
     - implant
     - holds
   * - 0 to 0.38
     - NSDM
     - band
   * - 0.38 to 2.22
     - PSDM
     - ptap, 0.505 to 2.095
   * - 2.22 to 2.60
     - NSDM
     - band
   * - 2.60 to 2.98
     - PSDM
     - band
   * - 2.98 to 5.06
     - NSDM
     - ntap, 3.105 to 4.935
   * - 5.06 to 5.44
     - PSDM
     - band

With these bands the tap meets every neighbour, and every flipped row above or
below, with the frame's implants at its edges, so no corner of NSDM or PSDM can
touch a like implant at a single point. Two earlier tap layouts failed the
abutment check in that way (KLayout nsdm.1, nsdm.2, psdm.1 and psdm.2): one
whose implants met the frame's at 2.60, and one whose implants stopped short
of the rails, which left the corner to the neighbours' PSDM when taps stood on
a diagonal in neighbouring rows.

The n-well overhang makes the well enclose the ntap by 0.18 at the end of a
row, where no neighbour's well continues it. Without it Magic reported
diff/tap.10.

Fill cell
---------

The fill cell is one site wide and holds the frame alone: the rails, the VVSS
track, the n-well and the full-width implant, HVTP and NPC bands, with no
device. Its LEF class is CORE SPACER. A placed row must have no gap, because a
gap breaks the n-well and the implant bands between its neighbours, so every
free site of a row is filled. Like every cell without a tap, it labels its
n-well VPWR and its substrate VSS, and the row's taps join them.

Footer
------

A footer connects VVSS to VSS when its gate G is high. It is one nfet_01v8 of
N fingers between VVSS and VSS. The limits of its parameters are variables of
the namespace ``footer`` in ``gen/foot_limits.tcl``, which both the layout
generator and the schematic writer read. Each stops with a message and writes
no file when a parameter is out of range. The schematic writer does not check
the gap between taps, because that needs the layout's arithmetic. The same
file holds the rules for the count of fingers (decimal digits without a
leading 0) and for footer names. A name of the form ``foot_xN`` belongs to the
library's family, whose N is taken from the name and whose W and L are those
of the table below, so no footer at any drive may take it.

.. list-table::
   :header-rows: 1
   :widths: 18 16 40 26

   * - parameter
     - foot_xN
     - range
     - variables
   * - fingers
     - N
     - 1 or more, within the gap between taps
     -
   * - W per finger
     - 1.50
     - 0.42 up to 1.50 with gate contacts below the diffusion, and up to 1.75
       otherwise, on a 0.01 grid
     - ``w_min``, ``w_max_folded``, ``w_max``, ``grid``
   * - L
     - 0.15
     - 0.15 to 1.00, on a 0.01 grid
     - ``l_min``, ``l_max``, ``grid``

The two W limits are the heights of the folded and the normal NMOS bands. A
single finger, or a footer whose L is at or above the length named in
`Gate contact row`_ (``l_interleaved``), has gate contacts only above its
diffusion, which ends at the top of the NMOS band.

A folded footer below that length has gate contacts on both ends and uses the
folded NMOS band, whose diffusion runs from 0.55 to 0.55 + W. Gencell puts the
contacts of every other finger, the first included, below the diffusion and the
rest above it, each row centred 0.275 from the diffusion. Two gate straps on
li1 follow the rows, the lower one centred on y = 0.275 and the upper one on
y = 0.825 + W (2.325 at W 1.50). They are joined by a vertical li1 run on the
first pin track right of the last contact column, and that run is the G pin.
The lower strap blocks li1 below the diffusion, so the sources reach the VSS
rail on met1.

The contact columns alternate between VSS and VVSS, and VSS takes the two outer
ones. Every finger of an even count then carries half of one VVSS junction,
whatever the drive, so the off-current per finger does not grow as the drive
shrinks. With VVSS on the outer columns, the junction leakage of the outer
diffusions raised the off-current per finger of foot_x2 by 29 % over foot_x16
at ss_115C_1v60. Each VVSS column reaches VVSS through an mcon, met1 and two via1
cuts. Inside a footer the VVSS met2 is widened to 0.58 over the span of the VVSS
columns, and
only the track reaches the cell edges. The extra cut and metal are there
because a wide footer's current is limited by its VVSS metal rather than by its
on-resistance.

Width
~~~~~

The width follows from gencell's finger pitch. Let h be half the gate length,
taken as L / 2 for a single finger. Gencell stretches the fingers of a device
of two or more to at least 0.185, so there h is the larger of L and 0.185,
halved and rounded up to 5 nm (0.095 for every L up to 0.19). The pitch is
then 2h + 0.29, and the span S from the diffusion's left edge to the right
edge of the last diffusion contact is 2h + 0.52 + (N - 1)(2h + 0.29). The G
column lies on the first pin track at least 0.135 + S + 0.255 from the left
edge, so the cell is 1 + ceil((S + 0.16) / 0.46) sites wide. W does not enter
the width.

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 34

   * - L
     - pitch
     - most fingers between taps
     - widths in sites
   * - 0.15
     - 0.48
     - 54
     - foot_x2 4, foot_x4 7, foot_x8 11, foot_x16 19
   * - 0.26
     - 0.55
     - 47
     -
   * - 0.50
     - 0.79
     - 33
     -
   * - 1.00
     - 1.29
     - 20
     - 15 fingers 44, 20 fingers 58

``cells::foot_sites`` applies this rule before anything is drawn, and the gap
between taps is checked against it. The generator then compares S with the
span of the device that gencell drew and stops when they differ. The device is
read back from the .mag file that Magic saves, which is written in 10 nm units
without a ``magscale`` line when every coordinate lies on that grid, as at
FINGERS=15 W=0.59 L=1.00, and in 5 nm units with ``magscale 1 2`` otherwise.
The reader applies the scale line, because a device read at half size was
refused as 23 sites wide against the rule's 44.

The unit test foot_width_rule_over_every_length holds the rule against the
formula above for 1 to 60 fingers at every L on the grid. The foot_layout tests
build nine footers in Magic (single fingers at L 0.15 and 1.00, folded ones at
L 0.15 to 0.20 on both sides of the 0.185 stretch and of the NPC join, three
fingers at L 0.26 and 15 fingers at L 1.00) and compare the gate count, pitch,
span and cell width measured from their GDS and LEF with the rule.

Gate contact NPC
~~~~~~~~~~~~~~~~

Magic's GDS output draws NPC 0.10 around every poly licon, so the NPC of a row
of gate contacts reaches from 0.09 to 0.46 beyond the diffusion edge. The
footer joins that NPC to a full-width band wherever it would otherwise stand
closer than the NPC spacing (0.27, npc.2) to another piece.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - contact row
     - NPC
   * - below a folded diffusion
     - a full-width strip from the bottom edge to 0.46, which joins the
       bottom strip of the template
   * - above the diffusion of a single finger or of L 0.26 and up
     - 2.14 to 2.51, inside the contact row's band
   * - above a folded diffusion, W 0.42 to 0.93
     - W + 0.64 to W + 1.01, 0.275 or more below the band
   * - above a folded diffusion, W 0.94 to 1.20
     - a full-width strip from W + 0.64 up to the band at 2.215
   * - above a folded diffusion, W 1.21 to 1.50
     - W + 0.64 to W + 1.01, overlapping the band

The strip of the middle case covers the contacts' own NPC, so it stands 0.09
from the gates, as gencell's NPC does, and 0.15 from the diffusion contacts,
which licon.4 requires to be 0.09. Without it, the contacts' NPC stood 0.005
to 0.265 below the band, and KLayout reported npc.2 there, for example 12
errors at y = 2.212 for FINGERS=24 W=1.20 L=0.25. The library's
own footers have W 1.50 and need no strip. The unit tests foot_npc_* hold the
rule at W 0.93, 0.94, 1.20 and 1.21, and the foot_layout tests count npc.1
and npc.2 errors in the built footers and compare their upper NPC strip with
the table.

Latch-up and taps
-----------------

The kit requires every diffusion to lie within 15 um of a tap of its own well
(rules LU.2 and LU.3). Taps are separate cells. Every row holds a tap at each
end, and tap centres are at most 27.6 um (``tap_pitch``) apart, so no point of a
cell is more than 13.8 um from a tap. A cell must fit between two taps, which
limits it to 59 sites (``template::sites_between_taps``). A larger footer drive
is built as several footers side by side.
