gm/ID tables
============

The sizing code reads the kit's 1.2 V devices through gm/ID tables. ``scout-zero tables`` (``make tables``) sweeps sg13_lv_nmos and sg13_lv_pmos with batch ngspice 45, the kit's .spiceinit and the PSP model of cornerMOSlv, and writes one text file per device, process corner and temperature into build/tables. The files are not committed, because the sweep takes seconds. The grid reaches VSB = 0.75 V and VDS = 0.05 V, because the differential pair's sources sit near 0.65 V at ff_fast, the core's cascode M2 near 0.5 V, and M1's drain can come within 0.1 V of IN.

Grid
----

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - process
     - tt, ss, ff (mos_tt, mos_ss, mos_ff)
   * - temperature
     - 0, 27, 85 C
   * - L
     - 0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0 um
   * - VSB
     - 0 to 0.75 V in steps of 0.15 V
   * - VDS
     - 0.05 V, and 0.1 to 1.2 V in steps of 0.1 V
   * - VGS
     - 0 to 1.2 V in steps of 12.5 mV

Voltages are magnitudes, so a PMOS row at VGS = 0.6 V has its gate 0.6 V below its source. Every length is one ngspice run on one thread in its own folder under build/tables/runs, and the runs are spread over the cores.

Each row holds PSP's operating-point outputs id, gm, gmb, gds, cgg, cgs, cgd, cdd, cgsol, cgdol, cjd, vth, vdss, fug, sid, cgb, cjs and sfl for a device of ten fingers of 2 um, and cgsol and cgdol once more for a device of one finger at the same bias. The header names the kit, the device, the corner, the grid and the command that made the file, and a file whose rows do not follow its header is refused.

Lookups
-------

``scout_zero.gmid.Tables.lookup`` takes the device, corner, temperature, L, VDS and VSB, and either a gm/ID or a width and a drain current. It returns VGS, ID/W, gm/gds, fT, cgg/W, cgs/W, cgd/W, cdd/W, gmb/gm and the noise factor gamma = sid / (4kT gm), and for the small-signal model also cgb/W, the source junction csb/W and the flicker density sfl/W at 1 Hz. ``scout-zero gmid`` prints the same from the command line.

- Along VGS the lookup uses the branch above the peak of gm/ID, where gm/ID falls monotonically. VGS is interpolated linearly in gm/ID (or in log ID), ID in log ID, and the other figures linearly in VGS. gm is gm/ID times ID, so a lookup by current and one by gm/ID are exact inverses.
- Between grid points in L, VDS and VSB the figures are interpolated linearly, as is customary. A request outside the grid, a temperature or corner that was not swept, or a gm/ID outside the branch is an error that names the bound.
- PSP leaves the overlap capacitances out of cgs, cgd and cgg. We add cgsol and cgdol. Both grow by a part per finger and a part per device of about 0.4 fF a side, so the lookup fits the two from the ten- and one-finger devices. The per-width figures are those of a wide device, and a sized device adds the per-device part once. Without it a device of four fingers reads 4.6 % low in cgg.
- cdd/W is the intrinsic cdd with the drain overlap and the junction cjd of a device with an even number of fingers. An odd count has a larger drain area per finger, which the table does not hold.

Check against ngspice
---------------------

tests/test_gmid.py compares the lookup with a direct ngspice run of one device of 8 um in four fingers at L = 0.13 um, VDS = 0.6 V, VSB = 0, gm/ID = 10, tt and 27 C. ID comes from the drain source's current at the looked-up VGS, gm from a difference of two such currents 2 mV apart, and cgg from the gate current of a 1 MHz ac run, which holds every overlap. The limit is 2 %.

.. list-table::
   :header-rows: 1

   * - device
     - VGS (V)
     - ID lookup / ngspice (uA)
     - gm lookup / ngspice (mS)
     - cgg lookup / ngspice (fF)
   * - sg13_lv_nmos
     - 0.6026
     - 173.28 / 173.35 (-0.04 %)
     - 1.7328 / 1.7332 (-0.02 %)
     - 10.487 / 10.487 (0.00 %)
   * - sg13_lv_pmos
     - 0.5754
     - 83.02 / 83.03 (-0.01 %)
     - 0.8302 / 0.8302 (0.00 %)
     - 9.810 / 9.820 (-0.09 %)

These come from build/tables as built at commit 572cb33, with the test's own ``direct_op`` run by hand. The committed small tables in tests/cases/gmid (tt, 27 C, L of 0.13 and 0.5 um, VDS of 0.3, 0.6 and 0.9 V, VGS in 25 mV steps) give the same figures within 0.1 %. Further cases check one-, three- and twenty-finger devices against the ac gate current, and the built tables against the committed points.
