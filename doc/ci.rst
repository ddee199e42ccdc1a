CI stage times
==============

``.ci/run`` installs what it needs, runs ``make test``, builds the views (``make views``), runs the calibration (``make calibrate``), characterises the cells and writes their Verilog models (``make characterise verilog``), places and routes the block (``make block``) and runs the sign-off (``make all``, which also prints ``signoff/pending``). Each stage prints its wall time. The budget of the whole run is 60 minutes on a machine that may have only two cores, so each stage is timed once on all cores and once under ``taskset -c 0,1``.

The times below are from ``.ci/run`` on clean clones of the commit that resized sip_maj3i_1 and added sip_maj3i_2 (0106053), run on 2026-12-20 on an 8-core machine with an empty HOME, once on all cores and once under ``taskset -c 0,1``. The core times were measured with ``time`` in the working tree with the files of 0106053 on the same day, for the tests with the package installed, ``make characterise`` from the extraction on, ``make block`` and ``signoff run signoff/sipitch.toml``.

.. list-table::
   :header-rows: 1

   * - Stage
     - All 8 cores (s)
     - ``taskset -c 0,1`` (s)
     - Core time (core-minutes)
   * - ``make test`` (with the package install into ``build/venv``)
     - 167
     - 79
     - 1.8 for the tests alone
   * - ``make views`` (xschem netlists, Magic GDS and LEF of five cells)
     - 6
     - 4
     -
   * - ``make calibrate`` (Magic extraction of inv_1, four ngspice runs)
     - 37
     - 44
     - 1.4 (measured at d68b8f8)
   * - ``make characterise verilog`` (``signoff extract``, ten ngspice sessions, five Verilog models)
     - 99
     - 188
     - 6.2
   * - ``make block`` (OpenROAD-flow-scripts from synthesis to the final GDS)
     - 70
     - 78
     - 2.1
   * - ``make all`` (``signoff run signoff/sipitch.toml`` with the routed block and the planted fault, and the pending list)
     - 26
     - 64
     - 1.5
   * - whole ``.ci/run``
     - 405
     - 457
     -

The test stage took longer on all cores than on two in these runs. The suite runs one test at a time, and its slowest tests are a real ring of sip_maj3i_1 (about 25 s) and the junction bench of ``sipitch effort`` (about 15 s), whose times varied between runs by more than the two machines' difference. The cause of the 167 s was not traced.

``make test`` simulates too. The check inverter and the charge check of the calibration at tt_025C_1v80 take one ngspice run with the kit's models (about 13 s, most of it loading the models), the extraction test runs Magic on inv_1, and the characterisation tests run the hand-written deck and one characterisation point on sip_prio_1 (two sessions of about 11 s each). The tests of ``sipitch effort`` run its junction bench and an AC analysis at tt (about 15 s), and those of ``sipitch ring`` one 45 ns ring of the extracted sip_maj3i_1 of ``tests/cases/ring`` at tt (about 25 s).

The calibration runs four ngspice sessions, the fan-out-of-four benches and the ring at each corner, side by side with one thread each, after a Magic extraction of about 1 s. The longest session is the ring at ss_100C_1v60 (30 ns of transient, about 20 s). With two cores the four sessions run two at a time.

The characterisation runs one ngspice session for each cell and corner, side by side with one thread each: 612 transients for sip_maj3i_1 and for sip_maj3i_2, 400 for sip_prio_1 and 596 each for sip_inc_1 and sip_incb_1 at each corner, with the leakage operating points. That is 6.2 core-minutes for five cells with the extraction. The plan's estimate of 22 core-minutes for nine cells assumed 0.24 s a transient, so the nine cells should fit it with room to spare.

The block's flow runs one stage after another and most of its steps use one core, so it takes about as long on two cores as on eight (``NUM_CORES`` follows the cores given). Its core time at 0106053 was 115 s of user and 12 s of system time for a run of 82 s with ``NUM_CORES`` at 8.

The stages of the plan that do not exist yet (the proof benches and the other planted faults) add no time here. Their estimates stay in the plan's budget of core-minutes until they are built and timed.
