CI time
=======

CI must end within 60 minutes on a machine of 2 cores. We hold it to two cores here with ``taskset -c 0,1`` on an 8-core machine, with an empty HOME, in a fresh clone of main with a copy of the shared folder beside it, which is how CI runs it.

Whole run
---------

Run: ``HOME= CI=true taskset -c 0,1 bash .ci/run`` at commit 11584dc on 2026-12-22, with all seven cells laid out and tia_front measured. The times are the marks that .ci/run prints. Other jobs used the remaining six cores of the machine at the same time.

.. list-table::
   :header-rows: 1

   * - step
     - ends at (s)
     - takes (s)
   * - system packages (apt-get update, make)
     - 3
     - 3
   * - venv with the project's packages, and ``make tables``
     - 78
     - 75
   * - ``make size netlist layout`` (seven cells)
     - 126
     - 48
   * - ``make check-antenna`` and ``make check-guard``
     - 151
     - 25
   * - ``make test`` (402 tests, 1 listed miss)
     - 297
     - 146
   * - ``signoff run signoff/tia.toml`` (drc 21 s, lvs 13 s, pex 24 s, spec 1642 s, faults 70 s)
     - 2010
     - 1713

The whole run took 2010 s, against the 60 minutes allowed. The spec group's runs add up to 3214 s of simulation on the two cores:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds, all runs
   * - core_startup
     - 20
     - 1745
   * - front_noise
     - 15
     - 893
   * - front_op
     - 20
     - 143
   * - front_ac
     - 5
     - 123
   * - core_ac, core_noise, core_op, core_psr, core_tran
     - 56
     - 239
   * - front_tran, front_psr
     - 3
     - 71

front_noise is the dearest of the front benches, 60 s a run on the extracted block, because ngspice's noise analysis cannot use KLU. The front decks without a noise analysis run with KLU (benches/front_ac.sp), which took the op of the block from 42 s to 9 s and the transient at ff_fast from 311 s to 67 s in runs by hand on one extraction, with the same figures. Earlier whole runs on two cores: 1013 s at commit 7f328f0 (the core with its support cells), 168 s at commit 126678d, 116 s at commit 420b10e and 155 s at commit 7eff229.

gm/ID tables
------------

``taskset -c 0,1 scout-zero tables`` at commit 98e9c4a built all 18 tables (two devices, three corners, three temperatures, 126 ngspice runs) in 15.6 s on 2 workers, on the first grid of two VSB and twelve VDS values. The grid has since grown to six VSB and thirteen VDS values, and the step that builds the venv and the tables in the whole run above took 62 s.

Model against ngspice
---------------------

``taskset -c 7 make bench-model`` on the tree of commit 11584dc, on one core while other jobs used the rest of the machine: the small-signal model took 89.1 ms a point for 1,000 designs, each at five corners with its DC point, the refined device values, and ac and noise at two Cpd with the decoupling and the wiring. ngspice took 11.21 s a point for ten of them (op, ac at both Cpd and noise at both Cpd on the schematic of the core with its support cells, at each corner). The model is 126 times faster, from this one run. Earlier runs: 133 times at commit 07cdc4e, and 65 times at commit 53d48cd, when the frequencies were still solved one at a time.

Single benches on the extracted core
------------------------------------

We ran the decks that sign-off wrote for the tt corner at commit 420b10e again by hand, with batch ngspice 45 on one core (``taskset -c 0``, one thread), three times each. The extracted netlist holds 507 parasitic resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - seconds
   * - core_ac
     - two ac sweeps (Cpd 0.5 and 1.0 pF), 100 points a decade from 100 kHz to 20 GHz
     - 3.4 to 4.3
   * - core_noise
     - one noise sweep, 200 points a decade from 1 MHz to 1 GHz
     - 1.7 to 2.2
   * - core_tran
     - PRBS7 at 1.25 Gb/s for two periods (204 ns), 0.1 ns steps
     - 4.8 to 5.4

An eye run of PRBS7 for two periods thus costs about as much as one ac run of two sweeps. PRBS15 is 258 times longer and stays out of CI.
