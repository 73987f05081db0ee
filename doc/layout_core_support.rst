Layout of core_support
----------------------

The cell ``core_support`` is placed to the right of ``tia_core``. It contains the servo OTA that drives VB1, the start-up branch, the decoupling of VB1 and VB2, the replica MR1, the photocurrent sink MK and the sink's own integrator. Its generator is ``scout_zero/layout/core_support.py``, which gives ``SPEC`` to the same ``build()`` as ``tia_core`` and uses the same unit cells and router. MH, MS6 and MS7 have a single gate whose Metal1 bar would fall below M1.d. They depend on the longer gate bar (``GATE_BAR``) in ``kit.py``.

Floorplan
~~~~~~~~~

Five MIM capacitors set the size of the cell. They are placed in one row along the bottom: CD1a, CD1b and CD1c on the left, then CD2 and CS. The MIM uses only Metal4 and the layers above it, so we place devices under the plates:

- MD1 (one unit of 52 fingers, 73.2 um long) under CD1a to CD1c, and MD2 beside it under CD2, with a row of substrate ties under both.
- The long PMOS MT2, MT4 and MS1 in a row above MD1. Their drains (X, Y and ST) are slow nodes, so some coupling to the VDD and VSS plates above them is acceptable.

The two OTAs, the sink and the replica are placed above the capacitors in two rows, with NMOS in the lower row and PMOS in the upper row. Their order from the left edge is chosen so that the port nets stay short:

- MT1 is placed first, so that G4 ends at its gate after 2.4 um of wiring.
- MK comes next, under the two input devices MV3 and MS3, which sit between MV2 and MS2. IN is routed first and F second.
- RK, MR1 and RR1 follow, close to MS2, whose gate is INR.
- Then come the mirrors MS5/MS4 and MV5/MV4, the second stages MV6/MV7 and MS6/MS7, and MT3 and MH.
- The PMOS row has the pairs MV2/MV3 and MS3/MS2, then the PMOS mirrors MV8/MV9 and MS8/MS9, then MT5 and the tail MV1.

MK takes the unit option ``inner_source`` with its source and drain swapped in ``TERMINALS``, so that IN lies on the 5 inner strips of its 11. A MOS is symmetric, so LVS is not affected. The resistors RK and RR1 are turned on their side (R270), and no substrate ties are placed under them because the tie's pSD is too close to the resistor's pSD (pSD.b).

Decoupling paths
~~~~~~~~~~~~~~~~

Any resistance in series with MD1, CD1a to CD1c, MD2 and CD2 lets VB1 and VB2 move, and M1 and M2 of ``tia_core`` pass that to the input. The path runs from the VB1 or VB2 port to the gate or top plate and back from the channel or bottom plate to the VSS or VDD port, so the resistance of all four nets is kept low.

VB1 is strapped over MD1 by the floorplan itself:

- Seven Metal4 wires on neighbouring lines (y = 2.4 to 6.0 um) run from the left edge to the end of MD1 or of CD1c, whichever is further. The line at y = 3.6 um passes through the top plate pins of CD1a to CD1c. The wires end before the top plate pin of CD2, which is on the same line.
- A Metal3 column at x = 0 joins the seven wires. The router does not know about this column, so the column must be on a line that no pin can reach. The cell's left edge is such a line.
- Each wire is given to the router as a pin of VB1. The router reserves the line and joins the wire to the VB1 trunk.
- The Metal2 gate strap of MD1 is given to the router in six parts, so it gets six columns to the trunk instead of one.
- The plates of CD1a to CD1c are not given to the router as plates, so a trunk under them is not counted as a cost. A VB1 trunk there only adds to the decoupling, and a VDD trunk lies under plates of its own net.

The router then straps VB1, VB2, VDD and VSS (``STRAPS`` in ``core_support.py``) in the same way as IN, VB1 and VB2 of ``tia_core``. Each gets a solid Metal4 trunk three lines wide and a Metal3 column every few lines along each pin.

.. list-table::
   :header-rows: 1

   * - net
     - trunk width (lines)
     - column every (lines)
     - trunk at y (um)
   * - VB1
     - 3
     - 3
     - 4.2 to 5.4
   * - VB2
     - 3
     - 2
     - -0.6 to 0.6
   * - VDD
     - 3
     - 3
     - 10.2 to 11.4
   * - VSS
     - 3
     - 3
     - 46.8 to 48.0

The VDD trunk now lies under the capacitors, close to their bottom plates, and the PMOS sources reach it through long columns. The VB2 trunk runs along the bottom edge and reaches 0.75 um below the cell's origin.

The top plate pin of CD2 has room for one strap column. A Metal4 wire on its line runs from the end of MD2 to the pin and is given to the router as a further pin of VB2, which then gets about ten more columns. The wire does not reach back over MD2, because columns there would take the landing places of the source and drain straps of MD2, and VSS would then find no strap.

CD1a to CD1c and CD2 take the cmim unit option ``parallel_vias``. Their top plates reach Metal4 through two TopVia1 and three Via4 instead of one of each, on a Metal4 pad two columns long. The TopMetal1 strap is 2.29 um high instead of 1.64 um and widens upwards only, so that it stays on the top plate. The option is off by default, and the capacitors of ``tia_core`` and ``bias`` are drawn as before, because the longer pad would add capacitance to IN and F.

We extracted the layout with the signoff rc flow and reduced the resistor network of each net to the resistance between its port and each device terminal.

.. list-table::
   :header-rows: 1

   * - path
     - before (ohm)
     - after (ohm)
   * - VB1 port to the top plates of CD1a to CD1c
     - 21.7 to 26.0
     - 6.0 to 7.2
   * - VB1 port to MD1 gate
     - 8.9
     - 1.5
   * - VSS port to MD1 source and drain
     - 40.9 to 55.1
     - 6.3 to 20.5
   * - VDD port to the bottom plates of CD1a to CD1c
     - 37.6 to 47.3
     - 2.3 to 4.2
   * - VB2 port to CD2 top plate
     - 57.6
     - 11.4
   * - VB2 port to MD2 gate
     - 49.0
     - 12.3
   * - VDD port to CD2 bottom plate
     - 56.7
     - 5.0

Ports
~~~~~

Each port is labelled on its Metal4 trunk in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - label at (um)
     - edge
   * - IN
     - 0.3, 56.4
     - left
   * - F
     - 0.3, 57.0
     - left
   * - G4
     - 0.3, 50.4
     - left
   * - VB1
     - 0.3, 4.2
     - left
   * - VB2
     - 0.3, -0.6
     - left
   * - VBP
     - 117.9, 56.4
     - right
   * - VDD
     - 1.5, 10.2
     - none
   * - VSS
     - 1.5, 46.8
     - none

Results
~~~~~~~

The figures below come from ``design/tia.sizes.toml`` at commit ffa1ae2, with the straps and the cmim option not yet committed. The layout was built and checked with these commands:

.. code-block:: sh

   make netlist layout
   signoff run signoff/tia.toml --only drc,lvs,pex
   make check-antenna
   signoff sim signoff/tia.toml core_noise --corner ss_slow --at cpd=1.0p
   signoff sim signoff/tia.toml core_ac --corner ss_slow
   signoff sim signoff/tia.toml core_ac --corner ss_cold

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc (kit deck, no density)
     - pass, 0 errors
   * - antenna (``make check-antenna``)
     - pass
   * - lvs
     - pass, 35 devices and 8 ports match, port order as configured
   * - pex
     - pass, 910.6 fF of wiring in total
   * - cell size
     - 148.68 x 58.50 um (8697.8 um2)

The straps add wiring capacitance mostly between VDD and VSS (573.2 fF in total before). ``scout-zero wiring`` gives 10.51 fF of wiring capacitance on IN, 2.28 fF on F and 1.02 fF on G4 in the extracted netlist of this cell, against 9.18 fF, 2.29 fF and 0.98 fF before, because columns of VDD and VSS now cross the IN wiring.

The noise of the core was simulated on the extracted netlists of all three cells. The share of each net is the sum of the squared ``inoise_total`` of its extracted resistors in ngspice's per-device noise summary (``noise v(out) iin dec 200 1meg 1g 1``), over the squared total. "Before" is the same commit without the straps, the VB2 wire and the cmim option.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - ``in_avg_pa`` at ss_slow, 1.0 pF (pA/rtHz)
     - 11.382
     - 11.161
   * - core_support wiring share of the input noise power
     - 4.24 %
     - 0.68 %
   * - of it VDD, VB1, VSS, VB2
     - 1.51, 1.26, 0.99, 0.48 %
     - 0.16, 0.25, 0.16, 0.10 %
   * - ``bw_05_mhz`` at ss_slow
     - 1278.1
     - 1279.4
   * - ``ratio`` at ss_slow
     - 0.8057
     - 0.8048
   * - ``peak_10_db`` at ss_slow
     - 0.843
     - 0.759
   * - ``peak_10_db`` at ss_cold
     - 1.374
     - 1.234

Limits
~~~~~~

- Devices under the MIM plates pass the kit's DRC deck, which has no rule against them. Their coupling to the plates was not simulated.
- The Metal3 column that joins the VB1 strap is not known to the router. It is safe only at a column that no pin reaches.
- Each net has one trunk, so X (203 um) and SG (188 um) are long. X connects MT1 on the left with MT3 and MH on the right, and SG runs to the top plate of CS at the right edge. Both are slow nodes.
- Nets are routed in the order of ``ORDER``, with VSS last. A strap column of an earlier net that takes the last landing place of a VSS pin ends the run with "no strap for net VSS". For this reason the VB2 wire stops short of MD2 and VB2 keeps a column step of 2.
- The substrate ties under MD1 and MD2 were not changed. The extraction does not model the substrate, so their resistance is not in the figures above.
- There is no test for the cell in ``tests/test_layout.py``.
