Cell template
=============

Every WALC cell is two rows of sg13g2_stdcell high, so it is placed in the
same rows as the kit's cells. The cell has VSS rails at its bottom and top
edges, which it shares with the kit rows above and below, and the 1.2 V VDD
rail in its middle. VDD only biases the NWell of the cross-coupled PMOS and
supplies the static CMOS of the converter cells. The logic stages draw their
charge from their power clock PCy.


1. Template
-----------

The template is given in the following table. The rail width and the site
width are read again from the kit's LEF by a unit test.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Site
     - WalcSite, 0.48 um by 7.56 um, CLASS CORE, SYMMETRY X Y
   * - Width
     - a whole number of sites
   * - VSS rails
     - Metal1, 0.44 um wide, centred on y = 0 and y = 7.56 um
   * - VDD rail
     - Metal1, 0.44 um wide, centred on y = 3.78 um
   * - NWell
     - y = 1.75 um to 5.81 um, 0.24 um past each side of the cell
   * - Taps
     - substrate taps under both VSS rails and an NWell tap under the VDD
       rail, across the whole width of every cell, with contacts on a
       0.48 um pitch
   * - NMOS
     - below and above the NWell band, body on VSS, up to 0.96 um a finger
   * - PMOS
     - inside the NWell band, body on VDD, up to 1.24 um a finger, and up to
       0.94 um in a buffer stage, whose cross-coupled gate pad sits between
       the PMOS and the VDD rail
   * - Side margin
     - 0.24 um from every diffusion, poly and signal Metal1 shape to the
       cell sides, which keeps 0.21 um of diffusion space (Act.b) to a kit
       cell whose diffusion reaches its own side
   * - PMOS side margin
     - 0.56 um from the PMOS diffusion to the cell sides. Magic draws pSD
       0.18 um around it, a kit cell's pSD reaches up to 0.07 um past its
       own side, and pSD.b asks 0.31 um between the two. A buffer with a
       two-finger PMOS is therefore eight sites wide.
   * - Metal2 side margin
     - 0.52 um (Section 4)
   * - Boundary
     - prBoundary (189/4) at the cell outline


2. Columns and the two halves
-----------------------------

Devices are drawn in stacks of contact columns 0.51 um apart, the pitch of a
contact, a gate and the two 0.11 um contact to gate spaces. Columns are
counted from the cell's centre line, whole columns for contacts and half
columns for gates. A device of several fingers is drawn as neighbouring
gates in one diffusion that share the contacts between them, as the kit's
Magic device generator does with nf.

The lower half of a cell is described once. The upper half is the same
description drawn with the sizes of its own devices (N2, N4, N6 and P2 in
place of N1, N3, N5 and P1) and turned by 180 degrees about the cell centre,
with Y, A, Z and their complements exchanged. Column c of one half lands on column -c of
the other at every cell width, so the halves meet on one grid whether the
cell has an even or an odd number of sites. A Metal2 crossing leaves one half
at a via and ends on the nearest via of the other half in the same column.
A crossing that finds no via there, a size that no device reads and a finger
count that the drawing does not match are errors of the generator.

The cell is symmetric about its middle in rails and wells and may therefore
be placed flipped about x as well as about y.


3. Pins
-------

The pins of the buffer stages are given in the following table. Places are
the centres of the pin shapes, in um from the cell origin, for
wa_pal2n_buf (six sites) and, after the slash, wa_pal2nb_buf (seven sites).

.. list-table::
   :header-rows: 1
   :widths: 10 14 24 52

   * - Pin
     - Layer
     - Place
     - Notes
   * - A
     - Metal1
     - (1.95, 1.575) / (2.70, 1.575)
     - 0.30 um square pad on the gate of N1. In wa_pal2nb_buf also a Metal2
       crossing to the gate of the clamp N4.
   * - AB
     - Metal1
     - (0.93, 5.985) / (0.66, 5.985)
     - the turned image of A
   * - Y
     - Metal1, Metal2
     - x = 0.93 / 1.17
     - Metal1 from the NMOS through the lower channel to the PMOS, then a
       Metal2 crossing to the gate of P2, and in wa_pal2n_buf of N4
   * - YB
     - Metal1, Metal2
     - x = 1.95 / 2.19
     - the turned image of Y
   * - PCy
     - Metal2
     - x = 1.44 / 1.68
     - one straight vertical strip on the centre line, from the lower NMOS
       to the upper NMOS
   * - VDD
     - Metal1
     - y = 3.78
     - middle rail
   * - VSS
     - Metal1
     - y = 0 and 7.56
     - two rails, joined by the rows and the block above

The clamps of wa_pal2n_buf are gated by the outputs (N3 by YB, N4 by Y), so
N3 shares its gate with P1. The clamps of wa_pal2nb_buf are gated by the
inputs (N3 by AB, N4 by A), which is why that cell carries the two extra
crossings.

wa_pal2nf_buf_1 is the PAL-2N stage with the feedback NMOS N5 (PCy to Y,
gate Z) and N6 (PCy to YB, gate ZB), six sites wide. N5 shares the input
NMOS diffusion and therefore its 0.6 um finger, because a narrower feedback
finger would step the diffusion next to the shared PCy contact, 40 nm from the
gate's end cap where 70 nm is required. N5 has its own Y drain at column +1,
which joins the first one over the channel on Metal1. The feedback gate takes
the channel pad at column 2, so the gate of N1 turns down to a pad between the
NMOS and the VSS rail. That pad limits the input NMOS of this cell to 0.6 um a
finger. The pins of wa_pal2nf_buf_1 are given in the following
table, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 10 14 24 52

   * - Pin
     - Layer
     - Place
     - Notes
   * - A
     - Metal1
     - (1.185, 0.715)
     - 0.30 um square pad on the gate of N1, below the NMOS
   * - AB
     - Metal1
     - (1.695, 6.845)
     - the turned image of A
   * - Z
     - Metal1
     - (2.46, 1.575)
     - 0.30 um square pad on the gate of N5, in the lower channel
   * - ZB
     - Metal1
     - (0.42, 5.985)
     - the turned image of Z
   * - Y
     - Metal1, Metal2
     - x = 0.93
     - as in wa_pal2n_buf, with a Metal1 bar at y = 1.78 um to the drain of N5
       at x = 1.95
   * - YB
     - Metal1, Metal2
     - x = 1.95
     - the turned image of Y
   * - PCy
     - Metal2
     - x = 1.44
     - as in wa_pal2n_buf, and also the source of N5 and N6
   * - VDD, VSS
     - Metal1
     - y = 3.78, and y = 0 and 7.56
     - as in wa_pal2n_buf

The pins of the two multiplexers are given in the following table. Places
are the centres of the pin shapes, in um from the cell origin, for
wa_pal2n_mux2 (eight sites) and, after the slash, wa_pal2nf_mux2 (17 sites).

.. list-table::
   :header-rows: 1
   :widths: 10 14 24 52

   * - Pin
     - Layer
     - Place
     - Notes
   * - IN1
     - Metal1
     - (1.665, 0.675) / (5.985, 0.675)
     - 0.30 um square pad under the lower NMOS, on the gate of NF1
   * - IN2
     - Metal1
     - (2.175, 0.675) / (6.495, 0.675)
     - pad on the gate of NF3
   * - S
     - Metal1, Metal2
     - (1.155, 0.675) / (5.475, 0.675)
     - pad on the gate of NF2, and a Metal2 crossing to the pad of NB4
   * - SB
     - Metal1, Metal2
     - (2.685, 0.675) / (7.005, 0.675)
     - pad on the gate of NF4, and a Metal2 crossing to the pad that the
       gate of NB2 rises to
   * - IN1B
     - Metal1
     - (1.665, 6.885) / (5.985, 6.885)
     - pad above the upper NMOS, on the gate of NB1
   * - IN2B
     - Metal1
     - (2.685, 6.885) / (7.005, 6.885)
     - pad on the gate of NB3
   * - Y
     - Metal1, Metal2
     - x = 2.94 / 7.26
     - Metal1 bar across the lower channel, then a Metal2 crossing at
       x = 0.645 / 4.965 to the gates of P2 and N4
   * - YB
     - Metal1, Metal2
     - x = 0.90 / 5.22
     - the turned image of Y, crossing at x = 3.195 / 7.515
   * - PCy
     - Metal2
     - x = 1.92 / 6.24
     - straight strip from the lower NMOS to the upper NMOS
   * - PCz
     - Metal2
     - x = 1.92 (wa_pal2nf_mux2 only)
     - straight strip through the feedback stage
   * - VDD, VSS
     - Metal1
     - y = 3.78, and y = 0 and 7.56
     - rails as in the buffers


4. Metal2
---------

A cell uses Metal2 only for straight vertical strips, each on a whole column
and at least 0.52 um from either side. Two WALC cells side by side therefore
leave a gap of at least 1.04 um, in which a vertical Metal2 wire of the
router, 0.20 um wide with 0.21 um of space to each side, always finds one of
the router's 0.42 um tracks. The power clock needs no horizontal Metal2,
because the input NMOS and the PMOS of each half take their source from the
column under the PCy strip.

The Metal2 strips of each cell are given in the following table, with the
reason for each.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Cell
     - Strips (x in um)
     - Reason
   * - wa_pal2n_buf
     - 0.93, 1.44, 1.95
     - Y and YB to the other half's cross-coupled gate and clamp, and PCy to
       the four sources of N1, N2, P1 and P2
   * - wa_pal2nb_buf
     - 0.66, 1.17, 1.68, 2.19, 2.70
     - as wa_pal2n_buf, and A and AB to the other half's clamp gate
   * - wa_pal2nf_buf_1
     - 0.93, 1.44, 1.95
     - as wa_pal2n_buf, since N5 and N6 take their source from the PCy column
   * - wa_pal2n_mux2
     - 0.645, 1.155, 1.92, 2.685, 3.195
     - Y, S, PCy, SB and YB
   * - wa_pal2nf_mux2
     - 0.90, 1.41, 1.92, 2.43, 2.94, 3.96, 4.965, 5.475, 6.24, 7.005, 7.515
     - YB, Z, PCz, ZB and Y of the feedback stage, PCy of N5 and N6, then
       the strips of wa_pal2n_mux2

The multiplexers differ from the buffers in two ways. Their S, SB, Y and
YB strips stand on half columns, because the S and SB pads sit on gates
and the strips on whole columns would pass 0.255 um from PCy. In
wa_pal2nf_mux2, PCy and PCz stand 2.16 um right and left of the centre line
on 0.48 um tracks, and the strip that brings PCy to N5 and N6 stands at
x = 3.96 um, off those tracks. Every strip still keeps 0.52 um from the
sides.

The in-cell Via1 cuts are written into the LEF, in the port of the pin whose
metal holds them, so that the router keeps its own vias clear of them.

Every input pad leaves room for a router's Via1 at its centre. The kit's
single-cut Via1 is a 0.19 um cut whose Metal2 is 0.29 um by 0.20 um, with
the 0.05 um end caps (M2.c1) along x or along y. In either form that Metal2
must keep 0.21 um (M2.b) from every other Metal2 shape of the cell, which a
unit test measures on the built GDS. The IN1, IN2 and IN1B pads of the
multiplexers end 5 nm beside the PCy strip, so the pad row sits low enough
(Section 3) that the Metal2 of a Via1 at a pad centre ends 0.21 um short of
the end of the strip. The smallest space measured is 0.217 um, at those
pads. The output labels sit on 0.16 um strips, which hold no Via1, and
each output carries Metal2 of its own.


5. Rows in a block
------------------

A WALC cell starts on a row whose bottom rail is VSS. A block declares
WalcSite from the site LEF beside the cells' LEF and makes its kit rows and
WALC rows in one floorplan. No routed block of this project has been built
yet, and the floorplan commands are set by the routed block of release 1.


6. Multiplexers
---------------

The F and FB networks of a multiplexer differ, so its upper half has a
description of its own. It is written in the same turned frame as the
lower half, so column c of one half still lands on column -c of the other,
and every Metal2 crossing ends on a via of the other half.

1. Each half has one NMOS stack of six contacts: the output at columns -2
   and 2 with its network between them, then the clamp to VSS at column 3.
   PCy is at column 0. The output joins its two ends by a Metal1 bar across
   the channel. In the upper half, node c of the FB network is on both
   sides of PCy and is joined by a second bar under the YB bar.
2. The input pads sit under the NMOS, one on each gate, which keeps the
   channel free for the bars. S and SB cross to the upper half on Metal2
   from vias on their pads. SB gates NB2, next to PCy, so the gate of NB2
   rises through the channel to a pad at column -1.5, where SB lands.
3. The cross-coupled PMOS of each half sits at columns 1 and 2 and takes
   PCy over a short bar from column 0. Its gate and the clamp's gate meet
   at a pad at column 2.5 above the PMOS, where the other half's output
   lands. The clamp's poly passes the PMOS at column 3.
4. In wa_pal2nf_mux2 the multiplexer is moved right and its feedback stage
   stands left of it. The feedback stage is drawn as wa_pal2nb_buf is, with
   300 nm devices, turned about its own PCz strip, with Y as its lower
   input and YB as its upper one. Y reaches the input pad over the output
   bar. YB reaches the far input pad over a Metal1 bar above the upper
   PMOS and a via on the feedback stage's own crossing.
5. N5 and N6 stand between the two blocks at the same place in both
   halves. Their gates take Z and ZB over Metal1 above the PMOS. Their PCy
   strip is joined to the PCy strip by a bar above the lower PMOS. N6 keeps
   the 0.21 um diffusion space to the clamp's VSS contact of the upper
   half, which sets 4.32 um between PCz and PCy and the width of 17 sites.
