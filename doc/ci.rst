CI stage times
==============

``.ci/run`` installs what it needs, runs ``make test``, builds the views (``make views``), runs the calibration (``make calibrate``) and runs the sign-off (``make all``, which also prints ``signoff/pending``). Each stage prints its wall time. The budget of the whole run is 60 minutes on a machine that may have only two cores, so each stage is timed once on all cores and once under ``taskset -c 0,1``.

The times below are from ``.ci/run`` on a clean clone of the commit that added the calibration (d68b8f8), run on 2026-12-20 on an 8-core machine with an empty HOME, once on all cores and once under ``taskset -c 0,1``. The core time of the calibration and of the tests was measured with ``/usr/bin/time`` in the same clone after the runs.

.. list-table::
   :header-rows: 1

   * - Stage
     - All 8 cores (s)
     - ``taskset -c 0,1`` (s)
     - Core time (core-minutes)
   * - ``make test`` (with the package install into ``build/venv``)
     - 44
     - 39
     - 0.4 for the tests alone
   * - ``make views`` (xschem netlists, Magic GDS and LEF of two cells)
     - 2
     - 2
     -
   * - ``make calibrate`` (Magic extraction of inv_1, four ngspice runs)
     - 26
     - 42
     - 1.4
   * - ``make all`` (``signoff run signoff/sipitch.toml`` and the pending list)
     - 14
     - 16
     -
   * - whole ``.ci/run``
     - 86
     - 99
     -

``make test`` now simulates too. The check inverter and the charge check at tt_025C_1v80 take one ngspice run with the kit's models (about 13 s, most of it loading the models), and the extraction test runs Magic on inv_1.

The calibration runs four ngspice sessions, the fan-out-of-four benches and the ring at each corner, side by side with one thread each, after a Magic extraction of about 1 s. The longest session is the ring at ss_100C_1v60 (30 ns of transient, about 20 s). With two cores the four sessions run two at a time.

The stages of the plan that do not exist yet (characterisation, the routed block, the proof benches and the planted faults) add no time here. Their estimates stay in the plan's budget of core-minutes until they are built and timed.
