Calibration
===========

``sipitch calibrate`` measures the process before any cell is sized. It has two parts. The first extracts the kit's inverter, sky130_fd_sc_hd__inv_1, and sets its layout figures and its ring-oscillator delay beside the published figures of Area, parasitics and delay and of Lab 05: What it costs. That part is a comparison and gates nothing. The second part runs the two fan-out-of-four benches of Delay models and static CMOS gates, section 3, at each corner and gives the gate capacitance Cg and the resistances Rn and Rp of the delay model. The sizing and the delay predictions of the library read these constants from ``build/calibration.json``.

``make calibrate`` runs it and prints both tables. ``.ci/run`` runs it at both corners of the specification, tt_025C_1v80 and ss_100C_1v60. The figures on this page are those that ``make calibrate`` printed in ``.ci/run`` on a clean clone of commit a692437 on 2026-12-20, on an 8-core machine with ngspice-45, Magic and the sky130A kit of that machine. The simulations are deterministic, so a run on the same kit prints the same figures.

The kit's inverter
------------------

Magic loads the kit's layout of inv_1 (``libs.ref/sky130_fd_sc_hd/mag``), extracts it with ``ext2spice cthresh 0`` and writes the netlist into ``build/calibrate/extract``. The cell size is the ``FIXED_BBOX`` of the layout. The drain of each device is the terminal on Y. The 31-stage ring connects 31 copies of the extracted netlist in a loop, starts alternate nodes low and high so that one edge runs round the ring, and runs 30 ns of transient with a 2 ps step. The period is the mean time between rising crossings of VDD/2 at one node, with the first lap left out. The run fails when fewer than four periods follow the first lap, or when the periods differ by more than 1%.

.. list-table::
   :header-rows: 1

   * - Figure
     - sipitch
     - Published
     - Ratio
   * - cell width (um)
     - 1.38
     - 1.38
     - 1.00
   * - cell height (um)
     - 2.72
     - 2.72
     - 1.00
   * - cell area (um2)
     - 3.754
     - 3.754
     - 1.00
   * - nfet_01v8 W / L (um)
     - 0.65 / 0.15
     - 0.65 / 0.15
     - 1.00
   * - nfet_01v8 drain area (ad, um2) and perimeter (pd, um)
     - 0.169, 1.82
     - 0.169, 1.82
     - 1.00
   * - nfet_01v8 source area (as, um2) and perimeter (ps, um)
     - 0.169, 1.82
     -
     -
   * - pfet_01v8_hvt W / L (um)
     - 1.0 / 0.15
     - 1.0 / 0.15
     - 1.00
   * - pfet_01v8_hvt drain area (ad, um2) and perimeter (pd, um)
     - 0.26, 2.52
     - 0.26, 2.52
     - 1.00
   * - pfet_01v8_hvt source area (as, um2) and perimeter (ps, um)
     - 0.26, 2.52
     -
     -
   * - extracted capacitance, total (fF)
     - 1.563 (15 capacitors)
     - 1.424 (14 capacitors)
     - 1.10
   * - extracted capacitance on Y (fF)
     - 0.3889
     - 0.3519
     - 1.11
   * - ring period at tt_025C_1v80 (ps)
     - 2337
     - 2034
     - 1.15
   * - ring stage delay t_p = T/62 at tt_025C_1v80 (ps)
     - 37.70
     - 32.8
     - 1.15
   * - ring period at ss_100C_1v60 (ps)
     - 3579
     -
     -
   * - ring stage delay t_p = T/62 at ss_100C_1v60 (ps)
     - 57.73
     -
     -

The published ring was run at 1.8 V, and neither reference names its process corner or temperature, so it is set beside tt_025C_1v80. The devices and the drain junctions match the published figures exactly, which makes them the control of the comparison. The extracted capacitance is 10% higher than published. The capacitors on Y differ in value from those listed in Area, parasitics and delay (for example 0.1276 fF against 0.0741 fF between Y and VPWR), and Magic of this machine writes 15 capacitors where the published list has 14.

The ring is 15% slower than published. Most of that difference follows the model library. The same ring deck with its ``.lib`` line pointed at ``libs.tech/ngspice/sky130.lib.spice`` instead of ``libs.tech/combined/sky130.lib.spice`` ran at a period of 2138 ps (1.05 times the published figure). That was a single run on 2026-12-20 outside ``make calibrate`` and is not repeated in CI. The library is characterised and signed off with the combined library, and on this ring that library is 9% slower than the other.

Delay constants
---------------

Both benches use sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt at L = 0.15 um, in the 16/8 sizing of the notes (a 16 um pFET and an 8 um nFET). A multiple such as 4(16/8) is the same device with ``m = 4``. AS, AD, PS and PD of every device are zero, so that the only load is gate capacitance. The input is a straight ramp of 140 ps at tt_025C_1v80 and 190 ps at ss_100C_1v60, about twice the fan-out-of-four delay of bench 2, and the first inverter of each bench shapes it into a real fan-out-of-four edge. Each delay is taken between the 50% points of the measured inverter's input and output.

Bench 1 drives two 2(16/8) inverters from one 16/8 inverter. One 2(16/8) drives an 8(16/8) inverter, whose input holds 192 um of gate. The other drives a capacitor CL. A bisection in the ngspice control language searches CL over 48 to 960 fF (Cg from 0.25 to 5 fF/um) in 16 steps, until the mean of the rising and falling delays of the two 2(16/8) inverters is equal. ``sipitch calibrate`` replays the printed steps and fails if the ends of the range do not bracket the crossing or if the deck took any other step. Then Cg = CL / 192 um.

Bench 2 is the chain 16/8, 4(16/8), 16(16/8). The middle inverter drives 384 um of gate, a load of 384 um times Cg. Then Rn = t_pHL x 32 um / load and Rp = t_pLH x 64 um / load.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - bench 1, CL at equal delays (fF)
     - 213.3
     - 200.5
   * - bench 1, delay at the crossing (ps)
     - 68.92
     - 92.39
   * - Cg (fF/um)
     - 1.111
     - 1.044
   * - bench 2, load (fF)
     - 426.6
     - 401.0
   * - bench 2, t_pHL (ps)
     - 52.91
     - 76.42
   * - bench 2, t_pLH (ps)
     - 85.13
     - 108.6
   * - Rn (kOhm um)
     - 3.969
     - 6.099
   * - Rp (kOhm um)
     - 12.77
     - 17.33
   * - Rp / Rn
     - 3.22
     - 2.84

Cg is about half the notes' 2 fF/um. Rp is more than three times Rn at tt_025C_1v80, where the notes take it as twice, because the high-threshold pFET of the kit is weak. A pFET twice as wide as its nFET is therefore not balanced in this process. The kit's inv_1 uses 1.0 um over 0.65 um.

Checks
------

Two more circuits in the same ngspice session check the constants against a second simulation. ``sipitch calibrate`` fails when either lies more than 25% from its prediction. That tolerance catches a factor of 2 in Cg, Rn or Rp, and it catches a swapped edge, because the two edges of the check inverter differ by Rp / Rn.

The check inverter has a 32 um pFET and a 32 um nFET and sits between a 16/8 driver and a 16(16/8) load. A 16/16 inverter on its input makes up the 96 um of gate that the bench 2 driver drives, so that its input edge is the one that bench 2 measured with. Its predicted delays are R / 32 um x Cg x 384 um for each edge.

The charge check drives an 8(16/8) inverter straight from the ideal source through a zero-volt source and integrates that source's current over each edge. Cg by charge is the mean charge of both edges divided by VDD and by 192 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - check inverter, t_pHL measured / predicted (ps)
     - 55.35 / 52.91 (1.05)
     - 80.79 / 76.42 (1.06)
   * - check inverter, t_pLH measured / predicted (ps)
     - 153.7 / 170.3 (0.90)
     - 186.0 / 217.1 (0.86)
   * - gate charge of 8(16/8) (fC)
     - 419.0
     - 364.2
   * - Cg by charge (fF/um)
     - 1.212
     - 1.186
   * - Cg of bench 1 / Cg by charge
     - 0.92
     - 0.88

The falling edge of the check inverter lies within 6% of its prediction, and the rising edge is 10% faster at tt_025C_1v80 and 14% faster at ss_100C_1v60. In a run of ``make calibrate`` on 2026-12-20 before the side load was added, the input edge was sharper and both edges ran 13 to 19% faster than predicted. Cg by charge is 8 to 12% above the Cg of bench 1. The charge check counts the charge of the whole swing, while bench 1 gives the plain capacitor that matches a delay at its 50% point.

Constants file
--------------

``build/calibration.json`` holds, for each corner, ``cg`` in fF/um, ``rn`` and ``rp`` in kOhm um, and every bench figure above, with the date and commit of the run. ``sipitch.calibrate.load`` reads the constants of one corner and fails on a missing file, a missing corner or a value that is not a positive number.

Tests
-----

``make test`` checks the formulas of section 3 against its first check question (the delays match at CL = 150 fF, which gives Cg = 0.78 fF/um, and t_pHL = 30 ps then gives Rn = 3.2 kOhm um), the bisection in both directions and without a crossing, the bisection deck on an RC circuit with a known crossing, the ring period on a synthetic waveform of known period, a ring that stops and one whose period drifts, and a missing, garbled or failed ngspice output. It also runs the check inverter and the charge check at tt_025C_1v80 and shows that a factor of 2 or a swapped edge in the prediction would fall outside the tolerance.
