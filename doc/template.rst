.. ============================================================================
.. template.rst    datasheet of the jetcml row template
.. ============================================================================

===================
jetcml row template
===================

Every jetcml cell is drawn on one row template. The template holds the supply
rails, the substrate and well taps, the NWell band, the pSD strips and the two
bias straps, and a cell adds its devices and wiring between them. It is drawn
by the ``Cell`` class of ``template/jetcml.rb``, which also carries the drawing
helpers that the cells use. The site is ``jetcml_site`` in
``lef/jetcml_site.lef``, of class CORE with symmetry X Y. The design intent is
set out in the jetcml architecture, section 2.1.

The cell is as high as two kit rows of 3.78 um placed back to back. The rails
of a jetcml row therefore line up with a pair of sg13g2_stdcell rows, with VDD
on the boundary between the two kit rows and VSS on their outer boundaries.

Rule names and values in this datasheet are those of the kit's KLayout DRC
decks and of their value table, ``sg13g2_tech_default.json``. Lengths are in
um. The origin is the lower left corner of the cell boundary.


1 Template numbers
==================

The table below gives each number of the template with the kit rule or the
reason that sets it. The constants are those of ``template/jetcml.rb``.

================  ===============  ===================  ==========================================================
Item              Constant         Value                Set by
================  ===============  ===================  ==========================================================
Site width        SITE_WIDTH       0.48                 Metal2 pitch of the kit's technology LEF (vertical, offset
                                                        0), which is also the width of the kit's CoreSite. Cell
                                                        widths are whole numbers of sites.
Cell height       CELL_HEIGHT      7.56                 18 tracks of 0.42 um, the Metal1 pitch of the technology
                                                        LEF. This equals two kit rows of 3.78 um.
Rail width        RAIL_WIDTH       0.44                 Project choice, equal to the rails of the kit's cells so
                                                        that the rails meet those of sg13g2_stdcell rows. It is
                                                        above M1.a 0.16 and covers the tap Cont by 0.14 um
                                                        (M1.c1 0.05).
VSS rails         CELL_HEIGHT      y = 0 and 7.56       Metal1, centred on the lower and upper cell boundaries,
                                                        which are shared with the neighbouring rows.
VDD rail          VDD_Y            y = 3.78             Metal1, centred on half the cell height, the boundary
                                                        between the two kit rows.
Strap width       STRAP_WIDTH      0.30                 Project choice above M2.a 0.20. The strap holds the
                                                        0.29 um Metal2 landing drawn by the Via1 helper (V1.a 0.19
                                                        with 0.05 on each side).
VBN strap         VBN_Y            y = 0.84             Project choice. Metal2 on track 2 of the 0.42 um grid,
                                                        over the lower NMOS band where the tails sit.
VBP strap         VBP_Y            y = 6.72             Project choice. Metal2 on track 16, the mirror image of
                                                        the VBN strap about the VDD rail.
NWell band        NWELL_BOTTOM,    y = 2.31 to 5.25     Project choice, centred on the VDD rail. Its width of
                  NWELL_TOP                             2.94 um exceeds NW.a 0.62, and each NMOS band keeps
                                                        1.52 um of Activ height after NW.d and pSD.j (section 2).
NWell overhang    NWELL_OVER       0.24                 NW.e 0.24. The ntap Activ ends at the cell edge, and at
                                                        the ends of a row the NWell must enclose it.
pSD strips        PSD_HALF         y = -0.18 to 0.18,   pSD.c1 0.03 around the ptap Activ, whose half height is
                                   y = 7.38 to 7.74     0.15. The strip is 0.36 um wide (pSD.a 0.31) and overlaps
                                                        the tap Cont by 0.10 um (Cnt.g2 0.09).
pSD overhang      PSD_OVER         0.07                 pSD.c1 0.03 at the ends of a row. The ptap Activ runs to
                                                        the cell edge, and where no neighbour's strip encloses it
                                                        pSD.c1 fails unless the strip reaches past the edge. The
                                                        0.07 um is a project choice above the rule. Strips of
                                                        abutted cells overlap by 0.14 um and merge.
Tap Activ         TAP_HEIGHT       0.30 high,           Cnt.a 0.16 plus Cnt.c 0.07 on both sides, above Act.a
                                   full cell width      0.15. One strip is centred on each rail.
Tap Cont          CONT_SIZE        0.16 at              Cnt.a 0.16, the only Cont size. One Cont sits at the centre
                                   x = 0.24 + 0.48 k    of each site. Neighbours are 0.32 um apart (Cnt.b 0.18),
                                                        and at the end of a row the Activ encloses the last Cont
                                                        by 0.16 um (Cnt.c 0.07).
ntap implant      none             no nSD               The n+ of the ntap under VDD is Activ outside pSD, as in
                                                        the kit's own cells.
Tap form          none             Activ, Cont and      The kit's ntap1 PCell adds nBuLay 0.24 um beyond its
                                   Metal1 strips        Activ, which is at least 0.78 um square, so the nBuLay is
                                                        at least 1.26 um square. A one-site cell is 0.48 um wide
                                                        and cannot hold it, and NBL.a 1.0 forbids trimming it.
                                                        The kit's own cells draw no nBuLay.
Grid              GRID             0.005                grid 0.005 of the value table.
Gate pad          POLY_OVER_CONT   0.07                 Cnt.d 0.07, GatPoly enclosure of Cont.
Cont to gate      CONT_SPACE_GATE  0.11                 Cnt.f 0.11, Cont on Activ to GatPoly.
Gate Cont space   CONT_TO_ACTIV    0.14                 Cnt.e 0.14, Cont on GatPoly to Activ.
Metal1 over Cont  M1_OVER_CONT     0.05                 M1.c1 0.05, Metal1 endcap enclosure of Cont.
Via1 size         VIA_SIZE         0.19                 V1.a 0.19.
Metal1 width      M1_MIN_WIDTH     0.16                 M1.a 0.16.
Metal1 space      M1_SPACE         0.18                 M1.b 0.18.
Gate end cap      ENDCAP           0.18                 Gat.c 0.18.
rppd head         RPPD_HEAD        0.43                 Head of the kit's rppd PCell with b = 0: Sal.e 0.20 from
                                                        the body to the Cont, Cnt.a 0.16 and Cnt.d 0.07.
Unit tail         UNIT_TAIL        W = 51, L = 0.3,     Project choice (section 5). Each finger is 1.5 um.
                                   34 fingers
================  ===============  ===================  ==========================================================

2 Device bands
==============

NMOS devices are placed between the VSS rails and the NWell band, and PMOS
devices inside the NWell band. Tails sit in the lower NMOS band next to the VBN
strap, and the pairs of cml_buf sit in the upper band. Loads (rppd or PMOS) are
placed next to the VDD rail. The limits of the Activ in each band are given in
the table below.

==============  =================  ============================================
Band            Activ              Limits
==============  =================  ============================================
Lower NMOS      y = 0.48 to 2.00   pSD.j 0.30 from the ptap pSD strip (top at
                                   0.18) to the NFET gate, NW.d 0.31 from the
                                   N+ Activ to the NWell band (bottom at 2.31)
PMOS, lower     y = 2.62 to 3.30   NW.c 0.31 inside the NWell band, pSD.i 0.30
                                   around the PFET gate and pSD.d1 0.03 from
                                   the pSD to the ntap Activ (3.63 to 3.93)
PMOS, upper     y = 4.26 to 4.94   as the lower PMOS band, mirrored about the
                                   VDD rail
Upper NMOS      y = 5.56 to 7.08   NW.d 0.31 from the NWell band (top at
                                   5.25), pSD.j 0.30 from the ptap pSD strip
                                   (bottom at 7.38)
==============  =================  ============================================

Each NMOS band is 1.52 um high. The NMOS limits are set by NW.d (NWell space
to external N+Activ) and pSD.j, both measured to the Activ edge, which is also
the gate edge of a finger with a vertical gate.

A gate comb drawn below the tail fingers must stay Gat.d 0.07 clear of the ptap
Activ, so its GatPoly starts no lower than y = 0.22. The SalBlock of an rppd
load keeps Sal.d 0.20 from unrelated Activ and GatPoly. Cell Metal1 keeps M1.b
0.18 from the rail edges (y = 0.22, 3.56, 4.00 and 7.34) and cell Metal2 keeps
M2.b 0.21 from the straps, except where a shape joins the rail or strap.


3 Pins
======

The pins of a cell are placed as in the table below.

==========  ======  ==============================  ========
Pin         Layer   Place                           LEF use
==========  ======  ==============================  ========
Signal      Metal1  y = 1.26 to 6.30                SIGNAL
VBN         Metal2  strap at y = 0.84, full width   ANALOG
VBP         Metal2  strap at y = 6.72, full width   ANALOG
VDD         Metal1  rail at y = 3.78, full width    POWER
VSS         Metal1  rails at y = 0 and 7.56         GROUND
==========  ======  ==============================  ========

Signal pins lie between tracks 3 and 15 of the 0.42 um grid, inside the two
bias straps. Each signal pin must be reachable from a Metal2 track at
x = 0.24 + 0.48 k, the centre line of a site. Differential pins are named in
pairs, the complement carrying the suffix ``_N``: A and A_N, Y and Y_N, CK and
CK_N, D and D_N, Q and Q_N, S and S_N.

VBN and VBP are declared USE ANALOG in the LEF. LEF has no use for a bias net,
and OpenROAD discards a LEF file that says USE BIAS. VDD and VSS are pins on
their rails with SHAPE ABUTMENT.

VSS is drawn in two pieces, one on each rail, and each piece carries its own
pin shape and label. The cell does not connect the two in metal. They are
joined at the level above, by the power grid of a block and, for the cell
alone, as a joined net in LVS. The LEF gives VSS one pin with two ports.

Note that the technology LEF sets the Metal2 pitch to 0.48 um, while the
track script of the OpenROAD flow platform for the kit makes Metal2 tracks at
0.42 um. A block of jetcml cells needs Metal2 tracks at 0.48 um offset by
0.24 um from the row origin, so that they pass over the site centres.


4 Abutment and slices
=====================

Cells abut side by side in a row, and the rails, tap strips, NWell band, pSD
strips and straps continue across each boundary. Rows abut vertically on a
shared VSS rail. The template is symmetric about the VDD rail apart from the
two straps, so a row can be placed either way up. In a row mirrored about x,
VBN runs 0.84 um below the upper boundary and VBP 0.84 um above the lower one,
and both straps still run unbroken along the row.

An abutted row of cells is a slice. A slice begins and ends with cml_tap and
carries one cml_bias. The VBN and VBP straps continue by abutment along the
slice and need no routing within it. Between slices they are routed as signal
nets on Metal3 and above. Each row cell carries both straps whether it uses
them or not, so that they continue for any order of cells.

Gaps between placed cells are filled with cml_fill, which is one site wide.
Without it a gap breaks both straps, and a gap of two sites also fails DRC.
Two cells placed 0.96 um apart leave 0.48 um between their NWell bands, which
is below NW.b 0.62.


5 Unit tail device
==================

Each tail in the library is the unit tail device of the table below (constant
``UNIT_TAIL``). A cell that needs more current places further whole instances
of it, and never a wider or longer device. The reference diode that makes VBN
in each testbench is a copy of the same device, fed with 200 uA.

============  ==============
Parameter     Value
============  ==============
Device        sg13_lv_nmos
W             51 um
L             0.3 um
Fingers       34 of 1.5 um
Current       200 uA each
============  ==============

A shared VBN sets 200 uA only in a device equal to the diode that made it. A
cell whose tail differs from the unit device draws some other current from a
shared VBN. Its own testbench would not show the error if its reference diode
copied the cell's tail, because the diode and the tail would then match each
other. Holding every tail and every reference diode to one device keeps the
bench current and the slice current the same.

The finger width of 1.5 um is the largest round value that fits the lower NMOS
band, which leaves 1.52 um between pSD.j and NW.d (section 2). The 34 fingers
fill the band over 23.4 um, so the unit tail sets the width of a cell that
holds one (51 sites for cml_buf).

5.1 Choice of the device
------------------------

The tail must keep at least 100 mV of Vds above its saturation voltage at a
data crossing, at ss, on 230 uA, and with the swing of a slow-corner neighbour
(jetcml architecture, section 3.2). cml_bias gives 183.7 uA there
(tables/cml_bias.csv, run 28914a2). The first
unit tail, 15/0.5 um in 10 fingers, has a vdss of 281 mV at 230 uA at ss, so
no cell on it can meet that margin. The device was therefore chosen again for
a vdss of at most 0.18 V at 230 uA at ss, and among the devices that reach it,
for the least supply ripple, because the capacitance of the tail node carries
much of the current that a cell puts on VDD.

The candidates below were run with ``make candidates``
(``jetcml/char/candidates.py``, ``tables/tail_candidates.csv``, run 2cf8bf2).
Every finger is 1.5 um wide. The vdss and the current change
for 100 mV of Vds (0.25 to 0.35 V) come from ``benches/tail_device.sp`` at ss,
with the gate set for 200 or 230 uA at Vds = 0.3 V. The tail current and the
RMS supply current are those of the schematic cml_buf of run 2cf8bf2 (5.2 um
pair, 3.1 um loads) with the candidate as its tail and as the reference diode,
on ``benches/buf.sp`` and on the PRBS7 chain of ``benches/buf_supply.sp``.

=========  =====  =========  ========  ========  ==========  ===========  =========  =========
W / L      ng     Gate area  vdss at   vdss at   dI for      cml_buf      IDD RMS    IDD RMS
(um)              (um2)      200 uA    230 uA    100 mV      tail at ss   at tt      at ss
                             (mV)      (mV)      (uA)        (uA)         (uA)       (uA)
=========  =====  =========  ========  ========  ==========  ===========  =========  =========
15 / 0.5   10     7.5        268.2     281.4     15.28       180.1        4.39       3.914
39 / 0.3   26     11.7       183.4     188.5     19.22       179.6        6.806      5.537
45 / 0.25  30     11.25      174.0     178.1     22.65       177.1        7.247      5.775
51 / 0.3   34     15.3       174.8     179.1     20.72       180.7        7.673      6.181
57 / 0.35  38     19.95      175.6     180.0     19.32       183.1        8.043      6.533
66 / 0.4   44     26.4       174.9     179.2     18.5        185.2        8.53       6.971
75 / 0.45  50     33.75      174.4     178.7     17.81       186.8        8.97       7.358
81 / 0.5   54     40.5       175.1     179.5     17.04       187.9        9.223      7.6
=========  =====  =========  ========  ========  ==========  ===========  =========  =========

Each device that reaches 0.18 V has about the same W/L, so the ripple grows
with the gate area and the shortest L wins. The 45/0.25 um device puts the
least ripple on VDD but holds the cml_buf tail at 177.1 uA at ss, below the
180 uA of the buf_tail row, because its current moves by 22.7 uA for 100 mV of
Vds. The 39/0.3 um device misses the vdss bound. The unit tail is therefore
51/0.3 um in 34 fingers, with 6.18 uA RMS at ss against 3.91 uA for the first
device. The jetcml architecture, section 3.2.1, asks for the longest L that
reaches the vdss bound. That device (81/0.5 um) would carry 23% more ripple at
ss and make a 38 um wide tail, so the choice follows the least ripple instead,
and the longer devices stay in the table as the alternatives.
