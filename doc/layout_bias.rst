Layout of bias
--------------

The ``bias`` cell is drawn by the same flow as ``tia_core``, from its own ``Cell`` in ``scout_zero/layout/bias.py``. It takes the 34 devices of the ``[bias.*]`` tables of ``design/tia.sizes.toml``, and the cell measures 121.50 x 27.30 um (3317.0 um2).

Floorplan
~~~~~~~~~

The cell has three blocks side by side. The left block holds the reference, start-up and replica devices in rows, the middle block the divider on MRB2's gate, and the right block the PMOS mirror on VPD.

- The bottom row of the left block contains every NMOS (MRB1, MN4, MN1, MN2, MN3, MSB, MSC, MRB2) on one row of substrate ties, so MN1 to MN4 share one row and one orientation.
- RS and RH are turned on their side above it, RH on top.
- The start-up PMOS MSA (l = 38 um) lies above the resistors.
- The replica chain fills the top two rows, MPRd and MPRc, then MPRa and MPRb. MPRd, whose drain is VB2, sits at the left edge.

The divider's ten equal units (RDB8 to RDB1, then RDA2 and RDA1) stand upright in one row from HR, next to RH and MRB2, to VB2R, next to the mirror's MP5. Each unit is turned end for end from its neighbour, so each junction joins two neighbouring ends.

The mirror devices MP1, MP2, MP3, MP5 and MP4a to MP4e stand in one row, each turned on its side (``R270``), so that their gates run across the row. Drawn upright the row would be 195 um long. Turned, it is 59.4 um wide and as tall as MP4 (27 um). The order from left to right is MP4a, MP4b, MP5, MP1, MP4c, MP2, MP3, MP4d, MP4e. The five parts of MP4 then have their centroid on MP4c, with MP1 and MP2, and MP5 and MP3, placed symmetrically about it. Every PMOS unit has its own NWell and well tie on VDD, and the turned units keep the 0.9 um well margin at their sides.

Routing
~~~~~~~

Nets are routed in the order VN, VPD, SRS, Y, VBP, ISTG, INRB, HR, GM, the divider's junctions DB7 to DB1 and DA1, VB2R, P1, P2, P3, VB2, VB1, VDD, VSS. The Metal2 straps of the turned mirror units are vertical, so each of their Metal3 columns runs straight from its strap to the trunk. With the first drawing, before the divider, the routed lengths of VN and VPD were 74.4 um and 81.6 um, and against an order with the four small mirror devices next to the left block the common-centroid order added 26.4 um each to VN and ISTG and 13.2 um to VB2R. The divider moves the mirror 18.6 um to the right, and the routed lengths were not measured again.

Ports
~~~~~

The trunks of VB1 and VB2, which go to the core, reach the left edge, and those of VBP and ISTG the right edge.

.. list-table::
   :header-rows: 1

   * - port
     - label at (um)
     - edge
   * - VB1
     - 0.3, 3.6
     - left
   * - VB2
     - 0.3, 18.6
     - left
   * - VBP
     - 120.9, 1.8
     - right
   * - ISTG
     - 120.9, 1.2
     - right
   * - VDD
     - 3.3, 16.2
     - none
   * - VSS
     - 9.9, 0.6
     - none

Unit change
~~~~~~~~~~~

MSC has a single gate 1.2 um long, and its Metal1 gate bar came out 0.315 x 0.26 um, below the 0.09 um2 of M1.d. The MOS unit now widens a gate bar shorter than 0.35 um evenly on both sides (``GATE_BAR`` in ``scout_zero/layout/kit.py``). No bar in ``tia_core`` is that short, and its GDS is unchanged apart from the time stamps.

Results
~~~~~~~

The layout was written to ``build/gds/bias.gds`` by ``build()`` of ``scout_zero/layout/tia_core.py`` with ``scout_zero.layout.bias.SPEC`` and ``design/tia.sizes.toml``, on the work tree of commit c50942e with this cell added. LVS compares it with ``views/bias.spice``.

.. list-table::
   :header-rows: 1

   * - check
     - command
     - result
   * - drc
     - ``$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/bias.gds --topcell=bias --run_dir=build/drc/bias --mp=1 --no_density``
     - 0 errors
   * - antenna
     - the same with ``--antenna_only`` and ``--run_dir=build/drc/bias_antenna``
     - 0 errors
   * - drc, lvs, pex
     - ``signoff run signoff/scratch_bias.toml --only drc,lvs,pex``
     - pass, 24 devices and 6 ports match, 281.7 fF of wiring

The scratch configuration included ``signoff/tia.limits.toml`` and listed the cell with ``layout = "build/gds/bias.gds"``, ``schematic = "views/bias.spice"``, ``ports = "VDD VSS VB1 VB2 VBP ISTG"`` and ``parasitics = "rc"``. An earlier set of sizes, with MPRa to MPRd at l = 24 um and RS at l = 32 um, gave a cell of 116.10 x 27.30 um that passed the same checks against a schematic with those sizes.

Those checks were run on the first drawing, of 24 devices. The cell with the divider, 34 devices at 121.50 x 27.30 um, passed drc, lvs and pex inside the signoff run at commit 310d825, and ``make check-antenna`` passed on the same tree.

Limits
~~~~~~

- The space above the short mirror devices (MP1, MP2, MP3, MP5) and right of the NMOS row is left empty. The long devices do not fit there.
- The cell has one row of substrate ties, under the NMOS row, and no guard ring.
