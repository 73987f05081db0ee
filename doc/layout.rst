Layout of tia_core
==================

The layout of ``tia_core`` is generated from ``design/tia.sizes.toml`` and nothing else but the PDK. Every device is drawn by the kit's own PCells, laygo2 places the devices on a grid and routes them, and KLayout writes ``build/gds/tia_core.gds`` with the top cell ``tia_core``. A change of sizes needs only a new run.

Flow
----

``make layout`` runs ``.venv/bin/python -m scout_zero.layout tia_core``. The generator takes three steps, and the files passed between them are kept in ``build/layout/``.

#. KLayout (``klayout -zz -r scout_zero/layout/kit.py`` with ``KLAYOUT_PATH`` set to ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout``) draws one unit cell for each device of the sizes file, the tie cells and the routing vias into ``units.gds``. The device geometry comes from the PCells ``nmos``, ``pmos``, ``rppd``, ``cmim``, ``ptap1`` and ``ntap1`` of the library ``SG13_dev``, with parameters given as strings such as ``'2u'``. The unit size and the pin shapes of each cell go to ``units.json``.
#. laygo2 reads ``units.json`` as ``NativeInstanceTemplate`` objects, places them on the placement grid, routes them on Metal3 and Metal4 with vias down to their Metal2 pins and writes the design to ``tia_core.json``.
#. KLayout merges the unit cells and the routed shapes into ``build/gds/tia_core.gds``. The file is first written under a temporary name and renamed when complete, so a failed run leaves no partial GDS.

The PCells need KLayout's own Python and the kit's library, so they cannot run in ``.venv``. laygo2 0.6.9 exports GDS through gdspy, which the project does not install, so we export the laygo2 design as JSON and let KLayout write the GDS. A missing or garbled sizes file, a missing PDK or a failed KLayout step ends the run with one line on stderr and exit status 1.

Technology for laygo2
---------------------

``scout_zero/layout/technology.py`` holds the SG13G2 technology and ``scout_zero/layout/layers.json`` the layer map that both Python environments read.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - placement and routing pitch
     - 0.6 um in x and y
   * - routed wire width
     - 0.3 um on Metal1 to Metal4, with 0.15 um end extension
   * - routing grids
     - ``routing_12`` (Metal1 vertical, Metal2 horizontal), ``routing_23`` (Metal3 vertical, Metal2 horizontal), ``routing_34`` (Metal3 vertical, Metal4 horizontal)
   * - via cells
     - ``via12``, ``via23``, ``via34`` with a 0.19 um cut and 0.3 um pads
   * - labels
     - text on datatype 25 of the metal and a pin shape on datatype 2

The 0.3 um pads meet the 0.05 um endcap enclosure of Via1 to Via3, and two wires on neighbouring lines are 0.3 um apart, which clears every spacing rule of Metal1 to Metal4.

Unit cells
----------

Every pin of a unit cell lies on grid lines, so a via placed by laygo2 on a grid point lands on it. Each Metal2 strap runs over every grid line of its unit, which gives the router a choice of columns even on a narrow device.

.. list-table::
   :header-rows: 1

   * - unit
     - PCell
     - pins
     - drawn around the PCell
   * - MOS (M1 to M4)
     - ``nmos``
     - S, D, G on Metal2
     - Via1 on every source and drain strip to a Metal2 strap per terminal, a poly bar joining the gates above the active area with a contact over each finger
   * - PMOS (none in ``tia_core``)
     - ``pmos``
     - S, D, G, W (well) on Metal2
     - as the MOS unit, with an ``ntap1`` row 0.6 um high under the device and an NWell around both, kept 0.9 um inside the unit's edges
   * - resistor (R1 to R5, Rin, Rbleed)
     - ``rppd`` with ``b = 0``
     - A (bottom), B (top) on Metal2
     - Metal1 from each contact head to the next grid line, Via1 and a Metal2 strap
   * - capacitor (C1, C2)
     - ``cmim``
     - T (top plate), B (bottom plate) on Metal4
     - a 1.64 um TopMetal1 strap from the top plate to a TopVia1 on a Metal5 island beside the plate, Via4 down to Metal4, and a row of Via4 under the bottom plate
   * - substrate tie
     - ``ptap1`` 0.6 x 0.6 um
     - VSS on Metal2
     - Metal1 and Metal2 arms to the cell's edges, so that abutted ties form one strap
   * - well tie
     - ``ntap1`` 1.4 x 1.0 um
     - VDD on Metal2
     - as the substrate tie, on a step of 1.8 um

In M1 and M4 the source takes the inner strips (5 of 11 for ten fingers), which keeps the junction and strap capacitance of IN and F low. The well tie is 1 um across because ``ntap1`` draws nBuLay, which must be 1 um wide (NBL.a).

The PMOS unit ties its well to whatever net the floorplan gives W, such as VDD or the device's own source, and the router joins W like any other pin. Its NWell margin is half of NW.b1 (1.8 um), and the nBuLay of its tie lies a further 0.7 um inside the well, so that two PMOS units on different well nets can abut without breaking NBL.c (3.2 um). A 4 um / 0.5 um device of two fingers takes 4.8 x 6.6 um.

Floorplan
---------

The input devices form an island at the left edge, next to the IN pin. M1 sits at its bottom left, C1 beside it upside down so that its top plate faces M1, Rin above M1 and R1 turned on its side above C1 with its IN end on the left and its F end on the right. A closed ring of substrate ties around the island is tied to VSS, and a closed NWell ring of well ties around that is tied to VDD. The guard ring is drawn by its own call, ``guard_ring()`` in ``scout_zero/layout/tia_core.py``, and the NWell ring by ``well_ring()``. The centre line of the NWell ring lies three pitches (1.8 um) outside that of the guard ring, and M4 starts three pitches outside the NWell ring, which meets the nBuLay spacing rules (NBL.e, NBL.f).

M4 stands right of the rings, where F leaves the island, with R2 and C2 side by side on its source strap, so that node F stays short. The gain stage M2 and M3 follows with its loads Rbleed, R3, R4 and R5 above it. A row of substrate ties runs under each row of MOS units.

Routing
-------

Metal1 and Metal2 are used only inside the unit cells, since the strips of the ``nmos`` PCell step by 0.51 um (at l = 0.13 um) and fall off the routing grid. Each net is routed by ``scout_zero/layout/router.py`` as one Metal4 trunk with a Metal3 column from every pin, all through laygo2's ``Design.via`` and ``Design.route`` on ``routing_23`` and ``routing_34``. For each net the router tries every trunk line within 16 pitches of its pins and keeps the cheapest, counting wire length, trunk length under a MIM plate and columns that cross the landing place of another net's pin. Such a crossing costs 40 pitches divided by the number of places that pin has, so a pin with a single place is not shut off. Segments of two nets never overlap on one grid line. IN and F are routed first. The trunks of IN and VB1 reach the left edge of the cell, those of OUT and VB2 the right edge.

Ports
-----

Every port is labelled on its Metal4 trunk in the top cell, with text on 50/25 and a pin shape on 50/2.

.. list-table::
   :header-rows: 1

   * - port
     - label at (um)
     - edge
   * - IN
     - 0.3, 7.2
     - left
   * - VB1
     - 0.3, 4.8
     - left
   * - OUT
     - 43.5, 5.4
     - right
   * - VB2
     - 43.5, 6.6
     - right
   * - VDD
     - 20.7, 17.4
     - none
   * - VSS
     - 5.1, 1.2
     - none

Results
-------

The figures below come from ``make netlist layout`` and ``signoff run signoff/tia.toml`` at commit 3d838fd, on the sizes of the retention and noise study.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - pass, no violation in the kit's KLayout decks (density and antenna rules are not run by signoff)
   * - antenna
     - pass, no violation of the kit's antenna deck (``make check-antenna``)
   * - lvs
     - pass, 13 devices and 6 ports match
   * - pex
     - pass
   * - cell size
     - 76.69 x 34.09 um (2614.4 um2)

In the extracted netlist of that run IN carries 28.95 fF, D1 37.19 fF and F 20.29 fF of wiring capacitance, with each coupling capacitor counted on both of its nets (``scout-zero wiring``). M1 of 120 um interleaves the strips and straps of IN and D1 over 60 fingers, so most of those grow with its width, by 0.21 and 0.23 fF per um against the layout of the first sizing (M1 of 40 um, 50.89 x 31.84 um, IN 11.95 fF, D1 18.68 fF and F 13.23 fF, signoff run at commit ea37df5). C2 sits beside R2 on M4's source strap, and the layouts were not drawn both ways, so the gain on F from that move is not measured.

``tests/test_layout.py`` checks that the generator refuses a missing or garbled sizes file and a missing kit with one line, that the GDS has one top cell under 150 x 150 um, that the six ports are labelled on metal, that each device of the sizes file is placed once with its w, l and ng, that a closed ring of substrate ties encloses M1, Rin, R1 and C1, and that a PMOS unit lies in one NWell that meets NW.c and NW.e and stays 0.9 um inside the unit's edges.

Limits
------

- We deleted the call of ``guard_ring()`` in a copy of the work tree, and drc, lvs and pex still passed. Only ``test_guard_ring_around_input`` finds the missing ring, and it fails with ``no closed ptap ring``.
- The MOS unit needs room for two strap lines on its fingers. In our runs at l = 0.13 um, fingers of 1.2 to 5 um were drawn, and fingers of 0.8 and 1.0 um stopped the run with a message.
- The capacitor unit needs room on the top plate for its 1.64 um TopMetal1 strap (TM1.a) on a grid line. A MIM 2.4 um long was drawn, and one 2.0 um long stopped the run with a message.
- Each net has a single trunk, so a net with pins far apart in y gets long columns. The layout is not optimised for matching, since the core has no matched pair.
