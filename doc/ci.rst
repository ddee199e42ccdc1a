CI stage times
==============

``.ci/run`` installs what it needs, runs ``make test``, builds the views (``make views``), runs the calibration (``make calibrate``), characterises the cells and writes their Verilog models (``make characterise verilog``) and runs the sign-off (``make all``, which also prints ``signoff/pending``). Each stage prints its wall time. The budget of the whole run is 60 minutes on a machine that may have only two cores, so each stage is timed once on all cores and once under ``taskset -c 0,1``.

The times below are from ``.ci/run`` on a clean clone of the commit that added sip_inc_1 (66ed5e1), run on 2026-12-20 on an 8-core machine with an empty HOME, once on all cores and once under ``taskset -c 0,1``. While the second run ran, the tests and ``make -B characterise`` ran in the first clone on cores 4 to 7, so its characterisation time may hold some of that contention. The core times were measured with ``time`` for ``make test`` with the package installed (in the first clone), ``make characterise`` from the extraction on, and ``signoff run signoff/sipitch.toml`` (both in the working tree on the same day).

.. list-table::
   :header-rows: 1

   * - Stage
     - All 8 cores (s)
     - ``taskset -c 0,1`` (s)
     - Core time (core-minutes)
   * - ``make test`` (with the package install into ``build/venv``)
     - 66
     - 63
     - 0.85 for the tests alone
   * - ``make views`` (xschem netlists, Magic GDS and LEF of three cells)
     - 3
     - 3
     -
   * - ``make calibrate`` (Magic extraction of inv_1, four ngspice runs)
     - 29
     - 53
     - 1.4 (measured at d68b8f8)
   * - ``make characterise verilog`` (``signoff extract``, six ngspice sessions, three Verilog models)
     - 52
     - 135
     - 3.6
   * - ``make all`` (``signoff run signoff/sipitch.toml`` with the planted fault, and the pending list)
     - 27
     - 44
     - 1.2
   * - whole ``.ci/run``
     - 177
     - 298
     -

``make test`` simulates too. The check inverter and the charge check of the calibration at tt_025C_1v80 take one ngspice run with the kit's models (about 13 s, most of it loading the models), the extraction test runs Magic on inv_1, and the characterisation tests run the hand-written deck and one characterisation point on sip_prio_1 (two sessions of about 11 s each).

The calibration runs four ngspice sessions, the fan-out-of-four benches and the ring at each corner, side by side with one thread each, after a Magic extraction of about 1 s. The longest session is the ring at ss_100C_1v60 (30 ns of transient, about 20 s). With two cores the four sessions run two at a time.

The characterisation runs one ngspice session for each cell and corner, side by side with one thread each: 612 transients for sip_maj3i_1, 400 for sip_prio_1 and 596 for sip_inc_1 at each corner, with the leakage operating points. That is 3.6 core-minutes for three cells with the extraction, or about 0.05 s a transient once the 10 s of model loading in each session is taken off. The plan's estimate of 22 core-minutes for nine cells assumed 0.24 s a transient, so the nine cells should fit it with room to spare.

The stages of the plan that do not exist yet (the routed block, the proof benches and the other planted faults) add no time here. Their estimates stay in the plan's budget of core-minutes until they are built and timed.
