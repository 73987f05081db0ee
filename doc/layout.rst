Layout of tia_core
==================

The layout of ``tia_core`` is generated from ``design/tia.sizes.toml`` and nothing else but the PDK. Every device is drawn by the kit's own PCells, laygo2 places the devices on a grid and routes them, and KLayout writes ``build/gds/tia_core.gds`` with the top cell ``tia_core``. A change of sizes needs only a new run. The support cells ``core_support`` and ``bias``, the stage ``tia_stage``, ``dummy_filter`` and ``dummy_input`` go through the same flow, each with its own floorplan module under scout_zero/layout/ (doc/layout_core_support.rst, doc/layout_bias.rst, doc/layout_stage.rst). The shared part of the flow is scout_zero/layout/place.py. ``tia_front`` is assembled from the built cells (doc/layout_front.rst), and ``make layout`` builds it last.

Flow
----

``make layout`` runs ``.venv/bin/python -m scout_zero.layout`` on every cell, the leaf cells first. The generator takes three steps, and the files passed between them are kept in ``build/layout/CELL/``.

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

The input devices and the cascode form an island at the left edge, next to the IN pin. M1 sits at its bottom left, and M2 abuts it on the right, turned upside down so that its drain strap lies on the line of M1's drain strap. The two straps are joined on Metal2 across the seam, so D1 runs straight from M1 to M2 without a via. For this the source and drain of M2 are swapped against the schematic, which LVS accepts. C1 sits above M2, upside down so that its top plate faces M1, Rin above M1 and R1 turned on its side right of Rin at the height of C1's top, with its IN end on the left and its F end on the right. A closed ring of substrate ties around the island is tied to VSS, and a closed NWell ring of well ties around that is tied to VDD. The guard ring is drawn by its own call, ``guard_ring()`` in ``scout_zero/layout/tia_core.py``, and the NWell ring by ``well_ring()``. The centre line of the NWell ring lies three pitches (1.8 um) outside that of the guard ring, and the next unit starts three pitches outside the NWell ring, which meets the nBuLay spacing rules (NBL.e, NBL.f).

M3 stands right of the rings with its loads Rbleed, R3, R4 and R5 above it. M4 follows with R2 and C2 side by side on its source strap, so that node F stays short. A row of substrate ties runs under each row of MOS units outside the island.

We keep D1 and S1 short ahead of F. With 10 fF added to the extracted deck at ss_slow and 1.0 pF, ``in_avg_pa`` rises by about 1.3 % on S1, 1.0 % on D1 and 0.6 % on IN, and falls slightly on F.

Routing
-------

Metal1 and Metal2 are used only inside the unit cells, since the strips of the ``nmos`` PCell step by 0.51 um (at l = 0.13 um) and fall off the routing grid. Each net is routed by ``scout_zero/layout/router.py`` on Metal3 and Metal4, all through laygo2's ``Design.via`` and ``Design.route`` on ``routing_23`` and ``routing_34``. IN is routed first, then VB1, F and the other nets. The trunks of IN and VB1 reach the left edge of the cell, those of OUT and VB2 the right edge. Segments of two nets never overlap on one grid line.

An ordinary net gets one Metal4 trunk with a Metal3 column from every pin. The router tries every trunk line within 16 pitches of its pins and keeps the cheapest, counting wire length, trunk length under a MIM plate and columns that cross the landing place of another net's pin. Such a crossing costs 40 pitches divided by the number of places that pin has, so a pin with a single place is not shut off.

IN, VB1 and VB2 are strapped instead (``Router.strap``), because the series resistance of their wiring adds to the input noise. A strapped net has one solid Metal4 trunk several lines wide and a Metal3 column on every few grid lines of each pin, with a Via3 on every line of the trunk. A pin strap that lies under the trunk gets a Via2 and a Via3 stacked on each column. A column spans at least two lines, because a lone Metal3 via pad is below the minimum area (M3.d). A strap column may cross only the landing places of pins with eight places or more. In the trunk search each landing place of another net under the trunk counts as half a pitch of wire, so that a strap trunk prefers lines clear of other nets' pin straps (the IN trunk lies beside the drain strap of M1, not over it).

.. list-table::
   :header-rows: 1

   * - net
     - trunk width (lines)
     - column every (lines)
     - lines kept clear on each side
   * - IN
     - 2
     - 3
     - 1
   * - VB1
     - 2
     - 3
     - 0
   * - VB2
     - 3
     - 2
     - 0

The line kept clear beside the IN trunk stops another trunk (VSS in our runs) from running along IN at 0.3 um over the full length of M1. D1 is an ordinary net, joined by the Metal2 strap across M1 and M2. Strapping D1 as well lowered its resistance, but the capacitance it added on D1 cost more noise than the lower resistance saved.

Ports
-----

Every port is labelled on its Metal4 trunk in the top cell, with text on 50/25 and a pin shape on 50/2.

.. list-table::
   :header-rows: 1

   * - port
     - label at (um)
     - edge
   * - IN
     - 0.3, 3.0
     - left
   * - VB1
     - 0.3, 4.8
     - left
   * - OUT
     - 76.5, 5.4
     - right
   * - VB2
     - 76.5, 0.6
     - right
   * - VDD
     - 45.9, 19.8
     - none
   * - VSS
     - 5.1, 0.0
     - none

Results
-------

The figures below come from ``make netlist layout``, ``signoff run signoff/tia.toml --only drc,lvs,pex`` and ``make check-guard`` on the strapped layout, with the sizes of the retention and noise study.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - pass, no violation in the kit's KLayout decks (density and antenna rules are not run by signoff)
   * - antenna
     - pass, no violation of the kit's antenna deck (``make check-antenna``)
   * - lvs
     - pass
   * - pex
     - pass
   * - guard ring
     - ``tia_core: guard ring clean``
   * - cell size
     - 77.29 x 34.09 um (2634.8 um2) with M3 of 12 um; 77.29 x 32.89 um (2542.1 um2) with M3 of 8 um since commit 310d825, which passed drc, lvs, pex and the guard-ring check in the signoff run and ``make check-guard`` at that commit, with the same port labels

We compared the layout with the same sizes routed the old way, with one trunk per net, C1 beside M1 and M2 beside M3 (76.69 x 34.09 um). The noise is ``in_avg_pa`` of ``signoff sim signoff/tia.toml core_noise --corner ss_slow --at cpd=1.0p``, and the bandwidth figures come from ``signoff sim signoff/tia.toml core_ac --corner ss_slow``. The wiring share is the sum of the extracted wire resistors (``Rw``) in ngspice's noise summary of the same deck, as a fraction of the input noise power.

.. list-table::
   :header-rows: 1

   * - figure at ss_slow
     - one trunk per net
     - strapped
   * - in_avg_pa at 1.0 pF (pA/rtHz)
     - 12.31
     - 11.40
   * - wiring share of the input noise power
     - 11.3 % (IN 5.6 %, VB1 3.1 %, D1 0.9 %)
     - 2.7 % (IN 0.7 %, VB1 0.4 %, D1 0.2 %)
   * - bw_05_mhz
     - 1198
     - 1277
   * - ratio
     - 0.806
     - 0.806
   * - peak_05_db, peak_10_db
     - 0.56, 0.98
     - 0.42, 0.85

The wiring resistance below is the effective resistance from the port label to the device terminals through the ``Rw`` resistors of ``build/signoff/tia/netlists/tia_core.spice``. All 60 gates of M1 share one node in the extraction, and so do the 16 gates of M2.

.. list-table::
   :header-rows: 1

   * - path
     - one trunk per net (ohm)
     - strapped (ohm)
   * - IN port to every source of M1 at once
     - 25.6
     - 2.3
   * - IN port to the worst source of M1
     - 41.1
     - 16.2
   * - VB1 port to the gates of M1
     - 24.5
     - 2.4
   * - VB2 port to the gates of M2
     - 23.0
     - 5.6
   * - D1, worst drain of M1 to a source of M2
     - 78.9
     - 35.5

The wiring capacitance, with each coupling capacitor counted on both of its nets (``scout-zero wiring``), is given in fF.

.. list-table::
   :header-rows: 1

   * - net
     - one trunk per net
     - strapped
   * - IN
     - 28.95
     - 33.48
   * - D1
     - 37.19
     - 32.37
   * - S1
     - 10.31
     - 9.41
   * - G4
     - 13.55
     - 10.81
   * - F
     - 20.29
     - 21.43
   * - OUT
     - 15.28
     - 12.77

IN gains 4.5 fF, most of it as coupling to VB1 (2.1 fF) and VSS (1.5 fF) along the strap over M1. M1 of 120 um interleaves the strips and straps of IN and D1 over 60 fingers, so most of the capacitance of both nets grows with its width.

``tests/test_layout.py`` checks that the generator refuses a missing or garbled sizes file and a missing kit with one line, that the GDS has one top cell under 150 x 150 um, that the six ports are labelled on metal, that each device of the sizes file is placed once with its w, l and ng, that a closed ring of substrate ties encloses M1, Rin, R1 and C1, and that a PMOS unit lies in one NWell that meets NW.c and NW.e and stays 0.9 um inside the unit's edges.

Limits
------

- We deleted the call of ``guard_ring()`` in a copy of the work tree, and drc, lvs and pex still passed. Only ``test_guard_ring_around_input`` finds the missing ring, and it fails with ``no closed ptap ring``.
- The MOS unit needs room for two strap lines on its fingers. In our runs at l = 0.13 um, fingers of 1.2 to 5 um were drawn, and fingers of 0.8 and 1.0 um stopped the run with a message.
- The capacitor unit needs room on the top plate for its 1.64 um TopMetal1 strap (TM1.a) on a grid line. A MIM 2.4 um long was drawn, and one 2.0 um long stopped the run with a message.
- Every source strip of M1 reaches its strap through one Via1, so a single finger still sees up to 16.2 ohm to the IN port, although all of them together see 2.3 ohm. A second source strap on the free line between the drain and gate straps would halve the Via1 part, but it would put IN beside D1 and VB1 along the whole device, and it was not drawn.
- VB2 sees 5.6 ohm, because its port is on the right edge, about 32 um from M2. A fourth trunk line brings it to 4.9 ohm, but it pushes the VSS trunk below the cell and makes the cell 0.41 um taller.
- An ordinary net has a single trunk, so a net with pins far apart in y gets long columns. The layout is not optimised for matching, since the core has no matched pair.
