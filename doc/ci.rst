CI stage times
==============

``.ci/run`` installs what it needs, runs ``make test``, builds the views (``make views``) and runs the sign-off (``make all``, which also prints ``signoff/pending``). Each stage prints its wall time. The budget of the whole run is 60 minutes on a machine that may have only two cores, so each stage is timed once on all cores and once under ``taskset -c 0,1``.

The times below are from ``.ci/run`` on a clean clone of the commit that added the two central cells (sip_maj3i_1 and sip_prio_1), run on 2026-12-19 on an 8-core machine with an empty HOME. The sign-off alone was timed in the same clone after the run.

.. list-table::
   :header-rows: 1

   * - Stage
     - All 8 cores (s)
     - ``taskset -c 0,1`` (s)
   * - ``make test`` (with the package install into ``build/venv``)
     - 12
     - 14
   * - ``make views`` (xschem netlists, Magic GDS and LEF of two cells)
     - 2
     - 1
   * - ``make all`` (``signoff run signoff/sipitch.toml`` and the pending list)
     - 9
     - 12
   * - whole ``.ci/run``
     - 23.3
     - 26.8
   * - ``signoff run signoff/sipitch.toml`` alone
     - 8.7
     - 11.9

The stages of the plan that do not exist yet (calibration, characterisation, the routed block, the proof benches and the planted faults) add no time here. Their estimates stay in the plan's budget of core-minutes until they are built and timed.
