CI stage times
==============

``.ci/run`` installs what it needs, runs ``make test``, builds the views (``make views``), runs the calibration (``make calibrate``), characterises the cells and writes their Verilog models (``make characterise verilog``), places and routes the block (``make block``) and runs the sign-off (``make all``, which also prints ``signoff/pending``). Each stage prints its wall time. The budget of the whole run is 60 minutes on a machine that may have only two cores, so each stage is timed once on all cores and once under ``taskset -c 0,1``.

The times below are from ``.ci/run`` on a clean clone of the commit that added the routed block (ad4084d), run on 2026-12-20 on an 8-core machine with an empty HOME, once on all cores and once under ``taskset -c 0,1``. The core times were measured with ``time`` in the working tree, for the tests with the package installed, ``make characterise`` from the extraction on and ``signoff run signoff/sipitch.toml`` on 2026-12-20 at 0e277bb, and for ``make block`` on 2026-12-20 in the working tree with the block of ad4084d.

.. list-table::
   :header-rows: 1

   * - Stage
     - All 8 cores (s)
     - ``taskset -c 0,1`` (s)
     - Core time (core-minutes)
   * - ``make test`` (with the package install into ``build/venv``)
     - 57
     - 55
     - 0.6 for the tests alone
   * - ``make views`` (xschem netlists, Magic GDS and LEF of four cells)
     - 3
     - 3
     -
   * - ``make calibrate`` (Magic extraction of inv_1, four ngspice runs)
     - 21
     - 41
     - 1.4 (measured at d68b8f8)
   * - ``make characterise verilog`` (``signoff extract``, eight ngspice sessions, four Verilog models)
     - 51
     - 131
     - 4.4
   * - ``make block`` (OpenROAD-flow-scripts from synthesis to the final GDS)
     - 71
     - 61
     - 1.2
   * - ``make all`` (``signoff run signoff/sipitch.toml`` with the routed block and the planted fault, and the pending list)
     - 21
     - 44
     - 1.1 (without the routed block)
   * - whole ``.ci/run``
     - 224
     - 335
     -

``make test`` simulates too. The check inverter and the charge check of the calibration at tt_025C_1v80 take one ngspice run with the kit's models (about 13 s, most of it loading the models), the extraction test runs Magic on inv_1, and the characterisation tests run the hand-written deck and one characterisation point on sip_prio_1 (two sessions of about 11 s each).

The calibration runs four ngspice sessions, the fan-out-of-four benches and the ring at each corner, side by side with one thread each, after a Magic extraction of about 1 s. The longest session is the ring at ss_100C_1v60 (30 ns of transient, about 20 s). With two cores the four sessions run two at a time.

The characterisation runs one ngspice session for each cell and corner, side by side with one thread each: 612 transients for sip_maj3i_1, 400 for sip_prio_1 and 596 each for sip_inc_1 and sip_incb_1 at each corner, with the leakage operating points. That is 4.4 core-minutes for four cells with the extraction, or about 0.04 s a transient once the 10 s of model loading in each session is taken off. The plan's estimate of 22 core-minutes for nine cells assumed 0.24 s a transient, so the nine cells should fit it with room to spare.

The block's flow runs one stage after another and most of its steps use one core, so it takes about as long on two cores as on eight (``NUM_CORES`` follows the cores given). Its core time is 62 s of user and 11 s of system time for a run of 67 s.

The stages of the plan that do not exist yet (the proof benches and the other planted faults) add no time here. Their estimates stay in the plan's budget of core-minutes until they are built and timed.
