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
     - below and above the NWell band, body on VSS
   * - PMOS
     - inside the NWell band, body on VDD
   * - Boundary
     - prBoundary (189/4) at the cell outline

The two halves of a cell are drawn once and turned by 180 degrees about the
cell centre, with Y, A and their complements exchanged. The cell is therefore
symmetric in rails and wells about its middle and may be placed flipped about
x as well as about y.


2. Pins
-------

The pins of the buffer stages are given in the following table. Coordinates
are the centres of the pin shapes, in um from the cell origin.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 56

   * - Pin
     - Layer
     - Place
     - Notes
   * - A
     - Metal1
     - (0.42, 1.75)
     - 0.30 um square pad. In wa_pal2nb_buf also a Metal2 strap to the upper
       half.
   * - AB
     - Metal1
     - (2.46, 5.81)
     - the turned image of A
   * - Y
     - Metal1, Metal2
     - x = 0.93
     - Metal1 from the NMOS through the lower channel, Metal2 up to the
       gates of P2 and N4
   * - YB
     - Metal1, Metal2
     - x = 1.95
     - the turned image of Y
   * - PCy
     - Metal2
     - x = 1.44
     - vertical, on the kit's Metal2 track pitch of 0.48 um, from
       y = 1.05 um to 6.52 um, never on a rail
   * - VDD
     - Metal1
     - y = 3.78
     - middle rail
   * - VSS
     - Metal1
     - y = 0 and 7.56
     - two rails, joined by the rows and the block above


3. Rows in a block
------------------

A block declares WalcSite from the site LEF beside the cells' LEF and makes
its rows with ``initialize_floorplan -site CoreSite -additional_sites
WalcSite``, so that kit cells and WALC cells share one floorplan. A WALC cell
starts on a row whose bottom rail is VSS.
