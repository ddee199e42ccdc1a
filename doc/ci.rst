CI stage times
==============

``.ci/run`` installs what it needs, runs ``make test``, builds the views (``make views``), runs the calibration (``make calibrate``), characterises the cells and writes their Verilog models (``make characterise verilog``), places and routes the block (``make block``) and runs the sign-off (``make all``, which also prints ``signoff/pending``). Each stage prints its wall time. The budget of the whole run is 60 minutes on a machine that may have only two cores, so each stage is timed once on all cores and once under ``taskset -c 0,1``.

The times below are from ``.ci/run`` on a clean clone of bcaadca on all cores and of beccdb7 (the same code, with documents changed) under ``taskset -c 0,1``, with all nine cells of the first set, the incrementer pair with its second carry gates, the side-load benches and the routed block, run on 2026-12-20 on an 8-core machine with an empty HOME. The core times were measured with ``time`` in the working tree with the files of beccdb7 on the same day, for the tests with the package installed, ``make characterise`` from the extraction on and ``signoff run signoff/sipitch.toml``. The core time of ``make block`` is that of dc3a4ae.

.. list-table::
   :header-rows: 1

   * - Stage
     - All 8 cores (s)
     - ``taskset -c 0,1`` (s)
     - Core time (core-minutes)
   * - ``make test`` (with the package install into ``build/venv``)
     - 91
     - 69
     - 1.1 for the tests alone
   * - ``make views`` (xschem netlists, Magic GDS and LEF of nine cells)
     - 5
     - 4
     -
   * - ``make calibrate`` (Magic extraction of inv_1, four ngspice runs)
     - 17
     - 24
     - 1.4 (measured at d68b8f8)
   * - ``make characterise verilog`` (``signoff extract``, 18 ngspice sessions, nine Verilog models)
     - 88
     - 207
     - 6.2
   * - ``make block`` (OpenROAD-flow-scripts from synthesis to the final GDS)
     - 51
     - 52
     - 1.4
   * - ``make all`` (``signoff run signoff/sipitch.toml`` with the routed block, the side-load benches and the planted fault, and the pending list)
     - 26
     - 67
     - 2.0
   * - whole ``.ci/run``
     - 278
     - 423
     -

The test stage varied between runs by more than the two machines' difference (from 57 to 167 s on all cores in the runs of this day, and 91 s on all cores against 69 s on two in the runs above). The runs of dc3a4ae took 328 s on all cores and 651 s on two, and characterisation then took 8.8 core-minutes with smaller incrementer cells, so the machine's speed varied by more than the change in the work. The side-load benches add four ngspice sessions of about 15 s each to the sign-off. The suite runs one test at a time, and its slowest tests are a real ring of sip_maj3i_1 (about 25 s), the junction bench of ``sipitch effort`` (about 15 s) and a two-bit slice of the carry bench (about 9 s).

``make test`` simulates too. The check inverter and the charge check of the calibration at tt_025C_1v80 take one ngspice run with the kit's models (about 13 s, most of it loading the models), the extraction test runs Magic on inv_1, and the characterisation tests run the hand-written deck and one characterisation point on sip_prio_1 (two sessions of about 11 s each). The tests of ``sipitch effort`` run its junction bench and an AC analysis at tt (about 15 s), and those of ``sipitch ring`` one 45 ns ring of the extracted sip_maj3i_1 of ``tests/cases/ring`` at tt (about 25 s).

The calibration runs four ngspice sessions, the fan-out-of-four benches and the ring at each corner, side by side with one thread each, after a Magic extraction of about 1 s. The longest session is the ring at ss_100C_1v60 (30 ns of transient, about 20 s). With two cores the four sessions run two at a time.

The characterisation runs one ngspice session for each cell and corner, side by side with one thread each, with the leakage operating points. That is 6.2 core-minutes for nine cells with the extraction, under the plan's estimate of 22 core-minutes for nine cells. Under ``taskset -c 0,1`` it is the longest stage, 207 s.

The block's flow runs one stage after another and most of its steps use one core, so it takes about as long on two cores as on eight (``NUM_CORES`` follows the cores given). Its core time at dc3a4ae was 73 s of user and 11 s of system time for a run of 65 s with ``NUM_CORES`` at 8.

The whole run fits the 60-minute budget on two cores with a margin of about eight times. The stages of the plan that do not exist yet (the tiler, the proof benches and the other planted faults) add no time here. Their estimates stay in the plan's budget of core-minutes until they are built and timed.
