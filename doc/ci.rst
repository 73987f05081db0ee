CI time
=======

CI must end within 60 minutes on a machine of 2 cores. We hold it to two cores here with ``taskset -c 0,1`` on an 8-core machine, with an empty HOME, in a fresh clone of main with a copy of the shared folder beside it, which is how CI runs it.

Whole run
---------

Run: ``HOME= CI=true taskset -c 0,1 bash .ci/run`` at commit a286cc2 on 2026-12-23, with the nine cells laid out and every binding row measured on the extracted ``tia`` at the five locked corners and at ff_hot_high (ff, rppd and cmim wcs, 1.32 V, 85 C). The times are the marks that .ci/run prints. The machine's other six cores ran only short jobs meanwhile.

.. list-table::
   :header-rows: 1

   * - step
     - ends at (s)
     - takes (s)
   * - system packages (apt-get update, make)
     - 3
     - 3
   * - venv with the project's packages, and ``make tables``
     - 67
     - 64
   * - ``make size netlist layout`` (nine cells)
     - 132
     - 65
   * - ``make check-antenna`` and ``make check-guard``
     - 173
     - 41
   * - ``make test``
     - 427
     - 254
   * - ``signoff run signoff/tia.toml`` (drc 25 s, lvs 28 s, pex 39 s, spec 2257 s, faults 575 s)
     - 3260
     - 2833

The whole run took 3260 s, 5.7 minutes inside the 60 allowed. The spec group's runs add up to about 4411 s of simulation on the two cores, read from the times of the files in each run's folder:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds, all runs
   * - noise (tia)
     - 18
     - 1633
   * - startup (tia)
     - 6
     - 957
   * - offset (tia, 40 samples)
     - 40
     - 447
   * - op, ac, retention (tia)
     - 48
     - 581
   * - core_startup
     - 4
     - 328
   * - loop_parts
     - 5
     - 88
   * - front_psr, front_tran
     - 3
     - 53
   * - core_ac, core_noise, core_op, core_psr, core_tran
     - 56
     - 326

The corner ff_hot_high adds one run of each tia bench but offset at each of its Cpd or supply and temperature points, 12 runs and about 488 s of simulation. The faults took 575 s: each of c2_halved, c2_halved_bandwidth and pair_width_halved rebuilds the netlists and layouts in a copy and runs its row (retention, the bandwidth at 0.5 pF, or offset with its 40 samples), and in_shorted rebuilds the layout for lvs.

The run at commit b851eba took 3472 s (spec 2326 s, faults 725 s). To fit, the top cell's benches took over from the front benches they repeat with the loop open: front_noise (15 runs, 796 s in the signoff run at commit 8e1703f) and front_op (96 s) left CI before that run, and front_ac (126 s) after it, and core_settle now runs at its worst corner only (ss_cold), where it took 20 runs and 1509 s at all five. The same CI run at commit 8f5832c, with those two changes, took 3168 s (spec 2122 s, faults 659 s), while ``make mc500`` ran on four other cores. The tia noise deck at 100 points a decade instead of 200 would have saved a third of its time, but it read 11.671 against 11.604 pA/rtHz at ss_slow with 1.0 pF, and KLU made the transients slower, not faster: core_startup took 551 s instead of 90 s at ss_cold in a run by hand, and the tia startup deck without KLU 947 s instead of 200 s at tt, both with the same figures.

The ngspice noise analysis cannot use KLU, so the noise decks keep the default solver. Earlier whole runs on two cores: 2010 s at commit 11584dc (tia_front), 1013 s at commit 7f328f0 (the core with its support cells), 168 s at commit 126678d, 116 s at commit 420b10e and 155 s at commit 7eff229.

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
