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

VB1 strap
~~~~~~~~~

The resistance from the VB1 port to MD1 and CD1a to CD1c sets how well VB1 is held, so VB1 is strapped over MD1:

- Seven Metal4 wires on neighbouring lines (y = 2.4 to 6.0 um) run from the left edge to the end of MD1 or of CD1c, whichever is further. The line at y = 3.6 um passes through the top plate pins of CD1a to CD1c. The wires end before the top plate pin of CD2, which is on the same line.
- A Metal3 column at x = 0 joins the seven wires. The router does not know about this column, so the column must be on a line that no pin can reach. The cell's left edge is such a line.
- Each wire is given to the router as a pin of VB1. The router reserves the line and joins the wire to the VB1 trunk.
- The Metal2 gate strap of MD1 is given to the router in six parts, so it gets six columns to the trunk instead of one.
- The plates of CD1a to CD1c are not given to the router as plates. The VB1 trunk then goes on the line just above the strap (y = 6.6 um) and not below the capacitors. A VB1 trunk under its own capacitors only adds to the decoupling.

We extracted the layout with the signoff rc flow and reduced the resistor network of VB1. The resistance from the port to the CD1 top plates is 21.7 to 26.0 ohm, and to the gate of MD1 it is 8.9 ohm. In a build without the strap, these were 37.0 to 46.5 ohm and 10.5 ohm.

Ports
~~~~~

Each port is labelled on its Metal4 trunk in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - label at (um)
     - edge
   * - IN
     - 0.3, 52.2
     - left
   * - F
     - 0.3, 52.8
     - left
   * - G4
     - 0.3, 46.2
     - left
   * - VB1
     - 0.3, 6.6
     - left
   * - VB2
     - 0.3, 0.6
     - left
   * - VBP
     - 117.9, 52.2
     - right
   * - VDD
     - 2.7, 46.2
     - none
   * - VSS
     - 2.1, 43.8
     - none

Results
~~~~~~~

The figures below come from ``design/tia.sizes.toml`` at commit 815c704, with the generator not yet committed. The schematic was rendered with ``scout-zero netlist``, and the layout was built and checked with these commands:

.. code-block:: sh

   .venv/bin/scout-zero netlist --out build/netlist core_support
   .venv/bin/python -c "from pathlib import Path; from scout_zero.layout.tia_core import build; from scout_zero.layout import core_support as m; print(build(Path('design/tia.sizes.toml'), Path('build/gds/core_support.gds'), Path('build/layout/core_support'), m.SPEC))"
   $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/core_support.gds --topcell=core_support --run_dir=build/drc --mp=1 --no_density
   signoff run signoff/scratch_core_support.toml --only drc,lvs,pex

The signoff configuration included ``signoff/tia.limits.toml``. It named the GDS and the rendered schematic, the ports ``VDD VSS IN F G4 VB1 VB2 VBP`` and ``parasitics = "rc"``.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc (kit deck, no density)
     - pass, 0 errors
   * - antenna (``run_drc.py --antenna_only``)
     - pass
   * - lvs
     - pass, 35 devices and 8 ports match, port order as configured
   * - pex
     - pass, 527.9 fF of wiring in total
   * - cell size
     - 118.50 x 53.10 um (6292.4 um2)

``scout-zero wiring`` gives 9.21 fF of wiring capacitance on IN, 2.29 fF on F and 0.99 fF on G4 in the extracted netlist of this cell.

Limits
~~~~~~

- Devices under the MIM plates pass the kit's DRC deck, which has no rule against them. Their coupling to the plates was not simulated.
- The Metal3 column that joins the VB1 strap is not known to the router. It is safe only at a column that no pin reaches.
- Each net has one trunk, so X (158 um) and SG (155 um) are long. X connects MT1 on the left with MT3 and MH on the right, and SG runs to the top plate of CS at the right edge. Both are slow nodes.
- VB2 runs 94 um along the bottom edge, from MD2 and CD2 to the left edge.
- The cell is not yet in the generators of ``scout_zero/layout/__main__.py``, and there is no test for it in ``tests/test_layout.py``.
