Cells
=====

Every cell is a row cell on the unithd site (0.46 um wide, 2.72 um high) that abuts sky130_fd_sc_hd. The VGND and VPWR rails are met1, 0.48 um wide, centred on y = 0 and y = 2.72 um, with the li1 rails and mcon under them as in the kit. Signal wiring and pins are li1, and short poly bridges join gates in adjacent columns. Where li1 and poly cannot make a connection at a cell's width, the cell wires it in met1 inside the band from y = 1.12 to 1.60 um, 0.07 um or more from its left and right edges, and its section says which connection needed it. The cells carry no taps, no other met1 and no met2.

Port order follows the kit: inputs, outputs, then VPWR, VGND, VPB and VNB. The schematic (``cells/NAME/NAME.sch``), the port numbers of the layout (``cells/NAME/NAME.mag``) and the committed LEF (``lef/NAME.lef``) use the same order.

Every chain pin covers y = 0.85 um and y = 1.87 um in li1 with room for an mcon, so that the tiler can land the met1 jogs of the chain track in either orientation. ``make chain`` checks this on the layout, and also that every signal pin has an mcon site on one of the met1 tracks outside the band (y = 0.51, 0.85, 1.87 or 2.21 um), so that no pin can be reached only through the band. Every signal pin of every cell has one. The chain sites in the table of each cell are those that ``make chain`` printed for these layouts, on 2026-12-19 for sip_prio_1 and on 2026-12-20 for the others.

Areas and checks below are from the sign-off run named in each section, and device sizes are from the schematic netlist that LVS matched to the layout.

Sizing
------

Every cell is sized by logical effort from the calibration's Cg, Rn and Rp for its load in the datapath, as its section describes. Each device is a single finger except in sip_maj3i_2 and the repeaters, which double or quadruple the devices of their single-drive forms. The widest single-finger devices that the row holds, 0.65 um nFETs and 1.0 um pFETs as in sky130_fd_sc_hd__inv_1, go on the paths that a chain or a long output loads, and 0.42 um devices inside the cells.

Area
----

The areas below are the figures ``sip_prio_1.area_um2``, ``sip_priob_1.area_um2``, ``sip_cbuf_2.area_um2`` and ``sip_cbuf_4.area_um2`` of the sign-off of ``.ci/run`` on a clean clone of 707e691 (2026-12-20), ``sip_inc_1.area_um2`` and ``sip_incb_1.area_um2`` of the sign-off of ``.ci/run`` on a clean clone of bcaadca (2026-12-20), ``sip_maj3i_1.area_um2`` and ``sip_maj3i_2.area_um2`` of the sign-off of ``.ci/run`` on a clean clone of 0106053 (2026-12-20), and ``sip_sumi_1.area_um2`` of the sign-off of ``.ci/run`` on a clean clone of b0650f2 (2026-12-20), on the layouts that this page describes. The kit's areas are read from the sizes in its LEF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (sites)
     - Width (um)
     - Area (um2)
     - Kit's nearest equivalent
     - Kit's area (um2)
     - Ratio
   * - sip_maj3i_1
     - 7
     - 3.22
     - 8.76
     - sky130_fd_sc_hd__maj3_1 (3.68 um) with inv_1 (1.38 um)
     - 13.76
     - 0.64
   * - sip_maj3i_2
     - 12
     - 5.52
     - 15.01
     - sky130_fd_sc_hd__maj3_2 (4.14 um) with inv_2 (1.38 um)
     - 15.01
     - 1.00
   * - sip_sumi_1
     - 9
     - 4.14
     - 11.26
     - sky130_fd_sc_hd__fa_1 (7.36 um) for the whole bit, with sip_maj3i_1
     - 20.02
     - 1.00 (the pair, 20.02 um2)
   * - sip_prio_1
     - 7
     - 3.22
     - 8.76
     - sky130_fd_sc_hd__nor2_1 (1.38 um) with nor2b_1 (2.30 um)
     - 10.01
     - 0.88
   * - sip_priob_1
     - 8
     - 3.68
     - 10.01
     - sky130_fd_sc_hd__and2_1 (2.30 um) with nand2b_1 (2.30 um)
     - 12.51
     - 0.80
   * - sip_cbuf_2
     - 3
     - 1.38
     - 3.75
     - sky130_fd_sc_hd__inv_2 (1.38 um)
     - 3.75
     - 1.00
   * - sip_cbuf_4
     - 5
     - 2.30
     - 6.26
     - sky130_fd_sc_hd__inv_4 (2.30 um)
     - 6.26
     - 1.00
   * - sip_inc_1
     - 12
     - 5.52
     - 15.01
     - sky130_fd_sc_hd__ha_1 (4.60 um)
     - 12.51
     - 1.20
   * - sip_inc_1
     - 12
     - 5.52
     - 15.01
     - sky130_fd_sc_hd__xor2_1 (3.22 um) with nand2_1 (1.38 um)
     - 12.51
     - 1.20
   * - sip_incb_1
     - 12
     - 5.52
     - 15.01
     - sky130_fd_sc_hd__ha_1 (4.60 um)
     - 12.51
     - 1.20
   * - sip_incb_1
     - 12
     - 5.52
     - 15.01
     - sky130_fd_sc_hd__xnor2_1 (3.22 um) with nor2b_1 (2.30 um)
     - 15.01
     - 1.00

The kit's pair for sip_maj3i_1 has 16 devices (12 of 0.42 um, and 0.65/1.0 um in each output stage) against ten, sip_maj3i_2 has the area of the kit's pair at twice the drive, sip_maj3i_1 with sip_sumi_1 (24 devices) has the area of fa_1 (28 devices), and the pair for sip_prio_1 has ten devices against ten. sip_inc_1 has 16 devices against the 14 of ha_1 and of xor2_1 with nand2_1, and takes 1.20 times the area of either. sip_incb_1 has 16 devices and takes 1.20 times the area of ha_1 (which gives neither its CO nor the polarity of its S) and the area of xnor2_1 with nor2b_1, the kit's pair of the same functions. Each of the two carries a second copy of its carry gate for its sum, so that the delay of S does not depend on the load of the carry output (see the sections of the two cells), and that copy costs each cell three sites. xor2_1 with nand2_1 takes the same 12.51 um2 as ha_1. Delay, energy and leakage beside the kit's are in the next two sections.

Characterisation
----------------

``sipitch characterise`` writes ``lib/sipitch__tt_025C_1v80.lib`` and ``lib/sipitch__ss_100C_1v60.lib``, NLDM Liberty with the header conventions of sky130_fd_sc_hd (delay at 50%, slew from 20 to 80%, ns, pF, nW and pJ). It simulates the netlist that ``signoff extract`` writes (``build/extracted/NAME.spice``, Magic's extraction with wiring capacitance), with the kit's ``libs.tech/combined/sky130.lib.spice`` at the process of each corner, its temperature and its supply. One ngspice session covers one cell at one corner, with one thread and its own run folder. The extracted netlists hold only kit MOSFETs and plain capacitors, and the characteriser refuses any other element, so the high resistor and capacitor corners of ss_100C_1v60 do not enter.

Each table is 7 by 7. The input slews are the index of the kit (0.01 to 1.5 ns). The loads run geometrically from 0.5 fF to the output's max_capacitance. The input is a straight ramp from the DC operating point, 0 to 100% in the slew divided by 0.6, and each table point is a transient of its own. A run lasts until the output has settled within 2% of its rail, and a run where it has not fails the characterisation. For an output that depends on several inputs, each arc is simulated in every side state where the output follows the input (no arc carries a ``when``), and each delay and slew entry holds the slowest side state. The arc's energy is the mean over its side states.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - pin capacitance
     - charge drawn from the input's source over the run, divided by the supply, at a slew of 0.0531 ns with 0.5 fF on each output, averaged over every state of the other inputs; ``rise_capacitance`` and ``fall_capacitance`` for each edge, ``capacitance`` their mean
   * - internal energy
     - energy from VPWR and VPB over the run, less the DC leakage of the starting state up to the input's 50% point and of the final state after it, less C V^2 of the load on a rising output (in pJ, the ``rise_power`` and ``fall_power`` tables)
   * - leakage
     - power from every source at the DC operating point of each input state, one ``leakage_power`` group for each state and their mean as ``cell_leakage_power``
   * - max_capacitance
     - the greatest load, chosen so that no transition of the tables at either corner exceeds the kit's ``default_max_transition`` of 1.5 ns, with the slowest corner (ss_100C_1v60) setting it: 25 fF on CO_N of sip_maj3i_1, 51 fF on CO_N of sip_maj3i_2, 13 fF on S_N of sip_sumi_1, 98 fF on S and 32 fF on CO_N of sip_inc_1, 26 fF on S and 43 fF on CO of sip_incb_1, 45 fF on GRANT and on KILL_OUT_N of sip_prio_1, 90 fF on GRANT and on KILL_OUT of sip_priob_1, 200 fF on Y of sip_cbuf_2 and 400 fF on Y of sip_cbuf_4. A test fails a committed Liberty of either corner whose transition at max_capacitance passes 1.5 ns
   * - Verilog delay
     - ``sipitch verilog`` writes each ``specify`` delay as the centre entry (fourth slew, 0.122 ns, and fourth load) of the arc's ``cell_rise`` and ``cell_fall`` in the committed typical Liberty

The kit's Liberty takes half of the load's C V^2 off each edge, so that its fall energies turn negative at large loads. Here the whole C V^2 comes off the rising edge. The sum of the rise and fall energy is the same in both conventions, and only that sum is compared below. When an input edge switches both outputs of sip_prio_1 (REQ with KILL_IN low), the energy of the event appears in the tables of GRANT and of KILL_OUT_N, so a power tool that adds the two counts it twice.

Leakage is a few pW. ngspice's default gmin of 1e-12 S puts up to 1.8 pA across every junction, which gave 6.5 to 34 pW for the states of these cells in the first characterisation run (2026-12-20), so the characterisation and the sign-off (``[spice]`` in ``signoff/sipitch.toml``) both run at a gmin of 1e-15 S.

signoff re-simulates the delays, slews, pin capacitances, leakage and energy, and in the sign-off of ``.ci/run`` on a clean clone of commit d29280f (2026-12-20) its 88 arcs items, 13 logic items, 30 liberty items and the ``[[rebuilt]]`` comparisons of ``lib/`` and ``cells/*/*.v`` passed. The tests compare one table point with a hand-written ngspice deck (``tests/cases/characterise/hand_req_grant.sp``) on the devices of sip_prio_1 as they were before the cell was resized and redrawn, which ``tests/cases/characterise/sip_prio_1.spice`` holds (REQ rising, KILL_IN low, 50 ps slew, 5 fF). In one run of both decks on 2026-12-20 at commit d29280f, on that earlier cell, the characteriser gave 259.8 ps delay, 281.5 ps slew, 1.400 fJ and 3.058 pW in the REQ high state against 259.5 ps, 280.3 ps, 1.418 fJ (with 3 ns of leakage in it) and 3.058 pW from the deck.

Beside the kit
--------------

The tables below are the output of ``make datasheet`` on the committed Liberty of commit d29280f, which reads both libraries and interpolates every table at an input slew of 0.122474 ns and a load of 5 fF. The kit's equivalents are built from its Liberty: maj3_1 driving inv_1 for sip_maj3i_1 (the inverter's input capacitance loads maj3_1, and the inverter sees the slew that maj3_1 gives it), nor2b_1 for GRANT and nor2_1 for KILL_OUT_N of sip_prio_1. The energy of the kit's pair includes C V^2 of the net between its two cells, which neither cell's table holds. An input capacitance of sip_prio_1 is compared with the sum of the two kit pins that the input would drive. The kit's figures here and in every kit column on this page come from the kit's own Liberty, which was not made with the models and the extraction that made this library's Liberty, and at ss it is much slower than the kit's netlists simulated on those models, so each ratio to the kit compares two characterisations as well as two circuits, at ss most of all.

sip_maj3i_1 is faster than maj3_1 with inv_1 at 5 fF (0.43 to 0.72 times the delay at tt, 0.28 to 0.59 at ss) and draws 0.27 to 0.42 times the energy, but its output has no buffer, so its transitions are 2.4 to 5.1 times slower. The rising edges through its generate stack of 0.63 um pFETs are the slowest. The table of sip_maj3i_1 is the output of ``sipitch datasheet sip_maj3i_1`` on the Liberty of 0106053 (2026-12-20), which resized and redrew the cell. The section on sip_maj3i_1 sets its carry beside the kit's at 4 fF, the gate capacitance of the next row's CI pins with the track, which is less than the carry net of an adder row carries, and the section on sip_maj3i_2 that cell beside maj3_2 with inv_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt sipitch
     - tt kit
     - ss sipitch
     - ss kit
   * - A to CO_N cell_rise (ps)
     - 284.0
     - 431.0
     - 408.7
     - 872.5
   * - A to CO_N cell_fall (ps)
     - 136.3
     - 207.8
     - 220.3
     - 386.6
   * - A to CO_N rise_transition (ps)
     - 270.2
     - 53.0
     - 398.5
     - 87.1
   * - A to CO_N fall_transition (ps)
     - 98.1
     - 30.2
     - 176.1
     - 55.6
   * - A to CO_N rise plus fall energy (fJ)
     - 13.19
     - 38.80
     - 10.91
     - 30.64
   * - B to CO_N cell_rise (ps)
     - 296.5
     - 410.1
     - 430.0
     - 860.7
   * - B to CO_N cell_fall (ps)
     - 132.4
     - 206.4
     - 220.8
     - 374.1
   * - B to CO_N rise_transition (ps)
     - 270.8
     - 53.4
     - 398.8
     - 86.6
   * - B to CO_N fall_transition (ps)
     - 98.3
     - 30.3
     - 176.2
     - 57.0
   * - B to CO_N rise plus fall energy (fJ)
     - 14.82
     - 35.22
     - 12.17
     - 28.91
   * - CI to CO_N cell_rise (ps)
     - 184.2
     - 430.9
     - 251.3
     - 885.0
   * - CI to CO_N cell_fall (ps)
     - 112.8
     - 217.8
     - 171.1
     - 396.8
   * - CI to CO_N rise_transition (ps)
     - 175.7
     - 52.9
     - 252.1
     - 84.8
   * - CI to CO_N fall_transition (ps)
     - 83.6
     - 30.2
     - 135.3
     - 55.6
   * - CI to CO_N rise plus fall energy (fJ)
     - 10.63
     - 38.98
     - 8.89
     - 32.26
   * - leakage (pW)
     - 2.10
     - 7.42
     - 4.98
     - 7700.39
   * - area (um2)
     - 8.758
     - 13.763
     - 8.758
     - 13.763
   * - A capacitance (fF)
     - 3.927
     - 2.745
     - 3.846
     - 2.632
   * - B capacitance (fF)
     - 4.243
     - 2.538
     - 4.150
     - 2.445
   * - CI capacitance (fF)
     - 2.305
     - 3.052
     - 2.279
     - 2.959


The tables of sip_prio_1, sip_priob_1, sip_cbuf_2 and sip_cbuf_4 below are the output of ``sipitch datasheet`` on the Liberty of 707e691 (2026-12-20), which resized sip_prio_1 and added the other three. The delays of KILL_OUT_N of sip_prio_1 are 0.85 to 1.18 times those of nor2_1, and its transitions 0.83 to 1.25 times. GRANT rises in 1.02 to 1.20 times the time of nor2b_1's Y at tt and 0.89 to 1.06 times at ss, and falls in 0.81 to 1.14 times. A REQ edge switches both outputs here, so its 35 fJ at tt compares with the 19.0 fJ of nor2b_1 and nor2_1 together, not with either alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt sipitch
     - tt kit
     - ss sipitch
     - ss kit
   * - REQ to GRANT cell_rise (ps)
     - 204.3
     - 170.8
     - 303.1
     - 286.2
   * - REQ to GRANT cell_fall (ps)
     - 193.6
     - 170.4
     - 287.3
     - 304.6
   * - REQ to GRANT rise_transition (ps)
     - 145.3
     - 123.5
     - 209.9
     - 207.0
   * - REQ to GRANT fall_transition (ps)
     - 47.2
     - 42.7
     - 73.2
     - 83.1
   * - REQ to GRANT rise plus fall energy (fJ)
     - 35.18
     - 8.83
     - 28.86
     - 7.83
   * - KILL_IN to GRANT cell_rise (ps)
     - 163.2
     - 160.1
     - 220.2
     - 246.4
   * - KILL_IN to GRANT cell_fall (ps)
     - 65.8
     - 71.2
     - 91.2
     - 112.8
   * - KILL_IN to GRANT rise_transition (ps)
     - 145.0
     - 124.0
     - 209.7
     - 207.5
   * - KILL_IN to GRANT fall_transition (ps)
     - 46.0
     - 48.3
     - 54.1
     - 68.1
   * - KILL_IN to GRANT rise plus fall energy (fJ)
     - 7.83
     - 10.43
     - 6.74
     - 8.96
   * - REQ to KILL_OUT_N cell_rise (ps)
     - 178.4
     - 152.2
     - 245.1
     - 232.7
   * - REQ to KILL_OUT_N cell_fall (ps)
     - 72.1
     - 72.8
     - 98.1
     - 115.9
   * - REQ to KILL_OUT_N rise_transition (ps)
     - 144.7
     - 116.1
     - 208.4
     - 194.6
   * - REQ to KILL_OUT_N fall_transition (ps)
     - 47.7
     - 47.6
     - 57.0
     - 68.8
   * - REQ to KILL_OUT_N rise plus fall energy (fJ)
     - 35.10
     - 10.15
     - 28.79
     - 8.73
   * - KILL_IN to KILL_OUT_N cell_rise (ps)
     - 163.5
     - 138.1
     - 220.8
     - 207.7
   * - KILL_IN to KILL_OUT_N cell_fall (ps)
     - 65.8
     - 65.8
     - 91.3
     - 106.1
   * - KILL_IN to KILL_OUT_N rise_transition (ps)
     - 145.0
     - 118.0
     - 209.0
     - 194.9
   * - KILL_IN to KILL_OUT_N fall_transition (ps)
     - 46.1
     - 45.6
     - 54.3
     - 62.4
   * - KILL_IN to KILL_OUT_N rise plus fall energy (fJ)
     - 7.99
     - 5.71
     - 6.88
     - 5.22
   * - leakage (pW)
     - 5.04
     - 4.15
     - 13.20
     - 5946.95
   * - area (um2)
     - 8.758
     - 10.010
     - 8.758
     - 10.010
   * - REQ capacitance (fF)
     - 3.908
     - 3.863
     - 3.813
     - 3.799
   * - KILL_IN capacitance (fF)
     - 4.105
     - 4.720
     - 4.033
     - 4.726

sip_priob_1 is set beside and2_1 for GRANT and nand2b_1 for KILL_OUT. Its delays are 0.75 to 1.15 times the kit's, 0.75 to 0.99 times on the kill chain (KILL_IN_N to KILL_OUT). REQ switches req_n, grant_n and both outputs, so its energy compares with the sum of the two kit cells' rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt sipitch
     - tt kit
     - ss sipitch
     - ss kit
   * - REQ to GRANT cell_rise (ps)
     - 155.9
     - 151.9
     - 244.5
     - 263.8
   * - REQ to GRANT cell_fall (ps)
     - 203.1
     - 177.1
     - 302.4
     - 320.5
   * - REQ to GRANT rise_transition (ps)
     - 72.9
     - 67.5
     - 104.7
     - 112.6
   * - REQ to GRANT fall_transition (ps)
     - 46.2
     - 44.2
     - 71.7
     - 86.4
   * - REQ to GRANT rise plus fall energy (fJ)
     - 43.68
     - 18.16
     - 35.48
     - 15.56
   * - KILL_IN_N to GRANT cell_rise (ps)
     - 159.6
     - 152.3
     - 242.9
     - 272.8
   * - KILL_IN_N to GRANT cell_fall (ps)
     - 189.9
     - 196.4
     - 282.9
     - 360.2
   * - KILL_IN_N to GRANT rise_transition (ps)
     - 72.7
     - 67.4
     - 104.4
     - 112.5
   * - KILL_IN_N to GRANT fall_transition (ps)
     - 44.9
     - 45.5
     - 70.0
     - 89.0
   * - KILL_IN_N to GRANT rise plus fall energy (fJ)
     - 20.07
     - 20.31
     - 16.50
     - 17.16
   * - REQ to KILL_OUT cell_rise (ps)
     - 142.5
     - 132.6
     - 206.5
     - 213.7
   * - REQ to KILL_OUT cell_fall (ps)
     - 203.9
     - 184.2
     - 306.9
     - 344.5
   * - REQ to KILL_OUT rise_transition (ps)
     - 78.3
     - 68.5
     - 108.2
     - 108.8
   * - REQ to KILL_OUT fall_transition (ps)
     - 55.1
     - 57.1
     - 91.4
     - 125.0
   * - REQ to KILL_OUT rise plus fall energy (fJ)
     - 43.58
     - 8.26
     - 35.36
     - 7.33
   * - KILL_IN_N to KILL_OUT cell_rise (ps)
     - 112.0
     - 114.6
     - 139.4
     - 153.8
   * - KILL_IN_N to KILL_OUT cell_fall (ps)
     - 82.0
     - 82.5
     - 117.1
     - 157.2
   * - KILL_IN_N to KILL_OUT rise_transition (ps)
     - 75.2
     - 76.1
     - 98.0
     - 114.5
   * - KILL_IN_N to KILL_OUT fall_transition (ps)
     - 61.1
     - 56.7
     - 85.8
     - 116.0
   * - KILL_IN_N to KILL_OUT rise plus fall energy (fJ)
     - 6.98
     - 9.33
     - 6.08
     - 7.88
   * - leakage (pW)
     - 7.65
     - 4.92
     - 13.96
     - 8017.87
   * - area (um2)
     - 10.010
     - 12.512
     - 10.010
     - 12.512
   * - REQ capacitance (fF)
     - 3.052
     - 2.857
     - 2.959
     - 2.721
   * - KILL_IN_N capacitance (fF)
     - 3.645
     - 3.895
     - 3.579
     - 3.828

sip_cbuf_2 and sip_cbuf_4 are set beside inv_2 and inv_4, whose devices they have.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt sipitch
     - tt kit
     - ss sipitch
     - ss kit
   * - A to Y cell_rise (ps)
     - 85.3
     - 77.5
     - 105.2
     - 99.7
   * - A to Y cell_fall (ps)
     - 44.8
     - 45.8
     - 66.8
     - 80.7
   * - A to Y rise_transition (ps)
     - 50.9
     - 47.3
     - 58.4
     - 59.6
   * - A to Y fall_transition (ps)
     - 34.2
     - 33.6
     - 39.4
     - 40.1
   * - A to Y rise plus fall energy (fJ)
     - 8.07
     - 7.47
     - 6.83
     - 6.49
   * - leakage (pW)
     - 2.92
     - 4.25
     - 6.79
     - 4574.47
   * - area (um2)
     - 3.754
     - 3.754
     - 3.754
     - 3.754
   * - A capacitance (fF)
     - 4.875
     - 4.459
     - 4.774
     - 4.455

.. list-table::
   :header-rows: 1

   * - Figure
     - tt sipitch
     - tt kit
     - ss sipitch
     - ss kit
   * - A to Y cell_rise (ps)
     - 72.4
     - 71.5
     - 90.4
     - 91.9
   * - A to Y cell_fall (ps)
     - 35.1
     - 36.2
     - 55.6
     - 68.5
   * - A to Y rise_transition (ps)
     - 40.8
     - 41.3
     - 44.7
     - 48.2
   * - A to Y fall_transition (ps)
     - 28.3
     - 28.5
     - 32.3
     - 32.4
   * - A to Y rise plus fall energy (fJ)
     - 15.69
     - 15.13
     - 13.14
     - 13.12
   * - leakage (pW)
     - 5.83
     - 4.46
     - 13.58
     - 6100.42
   * - area (um2)
     - 6.256
     - 6.256
     - 6.256
     - 6.256
   * - A capacitance (fF)
     - 9.451
     - 9.004
     - 9.250
     - 8.973

The tables of sip_inc_1 and sip_incb_1 below are the output of ``sipitch datasheet`` on the Liberty of bcaadca (2026-12-20), which gave each cell a second copy of its carry gate for its sum. S is set beside the SUM of ha_1 and the X of xor2_1, and CO_N beside the COUT of ha_1 and the Y of nand2_1. COUT is the true carry, so its fall stands beside the rise of CO_N and its rise beside the fall of CO_N, in the rows of CO_N. The kit states each input to an exclusive or as two timing groups, one of each sense, and each figure takes the slower of the two, as the characterisation here takes the slower side state of its one non-unate arc.

Beside ha_1, sip_inc_1 takes 0.64 to 0.89 times the delay of its rising edges and 0.45 to 1.07 times of its falling ones at tt, and 0.37 to 0.84 times at ss. Its CO_N has no buffer, so its transitions reach 3.3 times those of COUT. Its inputs load 1.7 to 1.8 times ha_1's pins, because each of them drives a second NAND2. Beside xor2_1 with nand2_1, whose 0.65/1.0 um devices in single gates have no internal stage, it takes 0.76 to 2.2 times the delay and loads each input with about three quarters of the capacitance. An edge of A or CI switches S and CO_N together, and the energy of the event appears in the tables of both outputs, so each energy row here holds the whole cell's event against one kit output's.

Beside sky130_fd_sc_hd__ha_1:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt sipitch
     - tt kit
     - ss sipitch
     - ss kit
   * - A to S cell_rise (ps)
     - 283.4
     - 319.0
     - 440.0
     - 600.7
   * - A to S cell_fall (ps)
     - 320.2
     - 329.7
     - 519.0
     - 685.2
   * - A to S rise_transition (ps)
     - 73.2
     - 60.0
     - 105.8
     - 102.0
   * - A to S fall_transition (ps)
     - 66.3
     - 64.0
     - 103.3
     - 129.2
   * - A to S rise plus fall energy (fJ)
     - 31.40
     - 13.95
     - 25.43
     - 9.13
   * - CI to S cell_rise (ps)
     - 258.2
     - 314.7
     - 399.5
     - 593.6
   * - CI to S cell_fall (ps)
     - 334.0
     - 311.3
     - 545.5
     - 647.6
   * - CI to S rise_transition (ps)
     - 72.9
     - 61.1
     - 105.3
     - 104.2
   * - CI to S fall_transition (ps)
     - 66.3
     - 64.3
     - 103.5
     - 129.6
   * - CI to S rise plus fall energy (fJ)
     - 29.84
     - 14.04
     - 24.26
     - 9.15
   * - A to CO_N cell_rise (ps)
     - 201.5
     - 236.4
     - 297.0
     - 447.5
   * - A to CO_N cell_fall (ps)
     - 78.5
     - 173.0
     - 115.2
     - 312.3
   * - A to CO_N rise_transition (ps)
     - 177.7
     - 53.2
     - 281.6
     - 102.9
   * - A to CO_N fall_transition (ps)
     - 54.9
     - 68.5
     - 81.2
     - 114.1
   * - A to CO_N rise plus fall energy (fJ)
     - 41.31
     - 14.54
     - 33.53
     - 9.43
   * - CI to CO_N cell_rise (ps)
     - 140.2
     - 219.6
     - 184.6
     - 417.6
   * - CI to CO_N cell_fall (ps)
     - 80.3
     - 172.9
     - 114.6
     - 304.1
   * - CI to CO_N rise_transition (ps)
     - 107.9
     - 50.9
     - 154.2
     - 100.5
   * - CI to CO_N fall_transition (ps)
     - 60.6
     - 68.6
     - 83.2
     - 114.1
   * - CI to CO_N rise plus fall energy (fJ)
     - 35.38
     - 14.57
     - 28.99
     - 9.42
   * - leakage (pW)
     - 8.39
     - 7.81
     - 15.80
     - 9258.79
   * - area (um2)
     - 15.014
     - 12.512
     - 15.014
     - 12.512
   * - A capacitance (fF)
     - 5.151
     - 3.026
     - 5.013
     - 2.904
   * - CI capacitance (fF)
     - 5.083
     - 2.838
     - 4.967
     - 2.742

Beside sky130_fd_sc_hd__xor2_1 (S) with nand2_1 (CO_N):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt sipitch
     - tt kit
     - ss sipitch
     - ss kit
   * - A to S cell_rise (ps)
     - 283.4
     - 203.5
     - 440.0
     - 311.5
   * - A to S cell_fall (ps)
     - 320.2
     - 195.1
     - 519.0
     - 332.4
   * - A to S rise_transition (ps)
     - 73.2
     - 154.7
     - 105.8
     - 253.0
   * - A to S fall_transition (ps)
     - 66.3
     - 60.8
     - 103.3
     - 125.1
   * - A to S rise plus fall energy (fJ)
     - 31.40
     - 16.52
     - 25.43
     - 13.90
   * - CI to S cell_rise (ps)
     - 258.2
     - 182.7
     - 399.5
     - 312.6
   * - CI to S cell_fall (ps)
     - 334.0
     - 176.4
     - 545.5
     - 301.6
   * - CI to S rise_transition (ps)
     - 72.9
     - 154.4
     - 105.3
     - 253.1
   * - CI to S fall_transition (ps)
     - 66.3
     - 64.5
     - 103.5
     - 126.0
   * - CI to S rise plus fall energy (fJ)
     - 29.84
     - 14.54
     - 24.26
     - 12.52
   * - A to CO_N cell_rise (ps)
     - 201.5
     - 101.3
     - 297.0
     - 135.9
   * - A to CO_N cell_fall (ps)
     - 78.5
     - 79.0
     - 115.2
     - 143.6
   * - A to CO_N rise_transition (ps)
     - 177.7
     - 66.8
     - 281.6
     - 97.7
   * - A to CO_N fall_transition (ps)
     - 54.9
     - 58.3
     - 81.2
     - 108.4
   * - A to CO_N rise plus fall energy (fJ)
     - 41.31
     - 5.18
     - 33.53
     - 4.85
   * - CI to CO_N cell_rise (ps)
     - 140.2
     - 109.8
     - 184.6
     - 146.9
   * - CI to CO_N cell_fall (ps)
     - 80.3
     - 80.9
     - 114.6
     - 151.8
   * - CI to CO_N rise_transition (ps)
     - 107.9
     - 70.5
     - 154.2
     - 104.8
   * - CI to CO_N fall_transition (ps)
     - 60.6
     - 52.8
     - 83.2
     - 106.3
   * - CI to CO_N rise plus fall energy (fJ)
     - 35.38
     - 8.66
     - 28.99
     - 7.39
   * - leakage (pW)
     - 8.39
     - 6.40
     - 15.80
     - 6962.90
   * - area (um2)
     - 15.014
     - 12.512
     - 15.014
     - 12.512
   * - A capacitance (fF)
     - 5.151
     - 6.692
     - 5.013
     - 6.727
   * - CI capacitance (fF)
     - 5.083
     - 6.663
     - 4.967
     - 6.709

sip_incb_1's S and CO are set beside xnor2_1 and nor2b_1, which give the same functions, and S also beside the SUM of ha_1, which is its complement. ha_1 has no output for A & !CI_N. Beside xnor2_1 and nor2b_1, sip_incb_1 takes 0.89 to 2.2 times the delay at both corners, the larger ratios on the arcs to S, which pass the inverter, the copy of the NOR2 and the AOI21. The carry arc from CI_N to CO takes 0.89 to 1.19 times nor2b_1's at 5 fF. Its inputs load 0.28 to 0.74 times the kit's pins.

Beside sky130_fd_sc_hd__xnor2_1 (S) with nor2b_1 (CO):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt sipitch
     - tt kit
     - ss sipitch
     - ss kit
   * - A to S cell_rise (ps)
     - 435.0
     - 208.9
     - 677.0
     - 318.3
   * - A to S cell_fall (ps)
     - 346.6
     - 167.5
     - 586.4
     - 263.7
   * - A to S rise_transition (ps)
     - 232.8
     - 163.1
     - 343.1
     - 266.0
   * - A to S fall_transition (ps)
     - 95.2
     - 62.5
     - 168.2
     - 125.3
   * - A to S rise plus fall energy (fJ)
     - 42.56
     - 25.37
     - 34.06
     - 20.75
   * - CI_N to S cell_rise (ps)
     - 248.3
     - 190.3
     - 377.3
     - 288.7
   * - CI_N to S cell_fall (ps)
     - 281.9
     - 163.6
     - 469.3
     - 252.4
   * - CI_N to S rise_transition (ps)
     - 232.8
     - 162.9
     - 343.0
     - 266.0
   * - CI_N to S fall_transition (ps)
     - 88.3
     - 62.0
     - 151.3
     - 126.7
   * - CI_N to S rise plus fall energy (fJ)
     - 18.41
     - 24.91
     - 15.29
     - 20.31
   * - A to CO cell_rise (ps)
     - 232.7
     - 170.8
     - 344.1
     - 286.2
   * - A to CO cell_fall (ps)
     - 295.3
     - 170.4
     - 466.2
     - 304.6
   * - A to CO rise_transition (ps)
     - 145.0
     - 123.5
     - 209.6
     - 207.0
   * - A to CO fall_transition (ps)
     - 82.0
     - 42.7
     - 134.2
     - 83.1
   * - A to CO rise plus fall energy (fJ)
     - 53.03
     - 8.83
     - 42.57
     - 7.83
   * - CI_N to CO cell_rise (ps)
     - 161.8
     - 160.1
     - 218.6
     - 246.4
   * - CI_N to CO cell_fall (ps)
     - 84.9
     - 71.2
     - 121.5
     - 112.8
   * - CI_N to CO rise_transition (ps)
     - 144.5
     - 124.0
     - 208.7
     - 207.5
   * - CI_N to CO fall_transition (ps)
     - 57.3
     - 48.3
     - 79.7
     - 68.1
   * - CI_N to CO rise plus fall energy (fJ)
     - 26.51
     - 10.43
     - 22.00
     - 8.96
   * - leakage (pW)
     - 6.33
     - 4.25
     - 11.86
     - 6958.35
   * - area (um2)
     - 15.014
     - 15.014
     - 15.014
     - 15.014
   * - A capacitance (fF)
     - 1.702
     - 5.998
     - 1.655
     - 5.853
   * - CI_N capacitance (fF)
     - 5.150
     - 6.929
     - 5.063
     - 6.824

Beside sky130_fd_sc_hd__ha_1 (its SUM is the complement of S):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt sipitch
     - tt kit
     - ss sipitch
     - ss kit
   * - A to S cell_rise (ps)
     - 435.0
     - 329.7
     - 677.0
     - 685.2
   * - A to S cell_fall (ps)
     - 346.6
     - 319.0
     - 586.4
     - 600.7
   * - A to S rise_transition (ps)
     - 232.8
     - 64.0
     - 343.1
     - 129.2
   * - A to S fall_transition (ps)
     - 95.2
     - 60.0
     - 168.2
     - 102.0
   * - A to S rise plus fall energy (fJ)
     - 42.56
     - 13.95
     - 34.06
     - 9.13
   * - CI_N to S cell_rise (ps)
     - 248.3
     - 311.3
     - 377.3
     - 647.6
   * - CI_N to S cell_fall (ps)
     - 281.9
     - 314.7
     - 469.3
     - 593.6
   * - CI_N to S rise_transition (ps)
     - 232.8
     - 64.3
     - 343.0
     - 129.6
   * - CI_N to S fall_transition (ps)
     - 88.3
     - 61.1
     - 151.3
     - 104.2
   * - CI_N to S rise plus fall energy (fJ)
     - 18.41
     - 14.04
     - 15.29
     - 9.15
   * - leakage (pW)
     - 6.33
     - 7.81
     - 11.86
     - 9258.79
   * - area (um2)
     - 15.014
     - 12.512
     - 15.014
     - 12.512
   * - A capacitance (fF)
     - 1.702
     - 3.026
     - 1.655
     - 2.904
   * - CI_N capacitance (fF)
     - 5.150
     - 2.838
     - 5.063
     - 2.742

The kit's ss_100C_1v60 Liberty gives about a thousand times the leakage of its tt_025C_1v80 Liberty, while the same ngspice models give pW at both corners for the cells here. A single ngspice run of the kit's own maj3_1 and inv_1 netlists from ``libs.ref/sky130_fd_sc_hd/spice`` with these models at ss_100C_1v60 and a gmin of 1e-15 S (2026-12-20, outside ``make``) gave 5.8 and 7.9 pW in two input states, against 7.7 nW in the kit's Liberty. The leakage comparison at ss is therefore one of models, not of cells.

sip_maj3i_1
-----------

The carry cell of the adder. CO_N = !((A&B) | (A&CI) | (B&CI)), an inverted majority. The adder's odd rows receive A, B and CI complemented, and because the majority is self-dual the same cell then gives CO true.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Gate width (um)
     - Chain sites (x at y = 0.85 um, x at y = 1.87 um)
     - Other mcon sites outside the band
   * - A
     - input
     - 2.70
     -
     - x 1.87 at y = 1.87 um
   * - B
     - input
     - 2.70
     -
     - x 2.89 at y = 0.85 um
   * - CI
     - input
     - 1.42
     - 1.47 and 2.21, 2.21
     -
   * - CO_N
     - output
     -
     - 2.55, 2.55
     -

The circuit is the ten-device mirror carry. The pull-down has A and B in series (inner node pd_ab), in parallel with CI in series with A and B in parallel (inner node pd_ci). The pull-up has the same topology towards VPWR (pu_ab, pu_ci). CI drives the devices next to the output, because the carry arrives last. Stacks are two high.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Drain, gate, source
   * - M1
     - nfet_01v8
     - 0.65
     - 0.15
     - pd_ci, B, VGND
   * - M2
     - nfet_01v8
     - 0.65
     - 0.15
     - pd_ci, A, VGND
   * - M3
     - nfet_01v8
     - 0.42
     - 0.15
     - CO_N, CI, pd_ci
   * - M4
     - nfet_01v8
     - 0.42
     - 0.15
     - CO_N, A, pd_ab
   * - M5
     - nfet_01v8
     - 0.42
     - 0.15
     - pd_ab, B, VGND
   * - M6
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - pu_ci, B, VPWR
   * - M7
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - pu_ci, A, VPWR
   * - M8
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - CO_N, CI, pu_ci
   * - M9
     - pfet_01v8_hvt
     - 0.63
     - 0.15
     - CO_N, A, pu_ab
   * - M10
     - pfet_01v8_hvt
     - 0.63
     - 0.15
     - pu_ab, B, VPWR

Sizing
~~~~~~

In a ripple chain each row's CO_N drives the next row's CI. In the adder that net also holds the CI of sip_sumi_1 and one row of the chain track, so the load of one row is

* the CI gates of the next sip_maj3i_1 (M3 and M8),
* the CI gates of sip_sumi_1, planned as two 0.42 um nFETs and two 0.42 um pFETs (1.68 um, 1.87 fF at tt),
* the chain track, 0.5 fF. A Magic extraction of one row of met2 track (2.72 um) with two 1 um met1 jogs and their via1 pads, on its own over the substrate, gave 0.38 fF. The rest allows for the coupling to the cells' li1 and met1 underneath.

A carry that ripples through a stack alternates its edges from row to row, so the figure of merit is the sum of a rising and a falling row. On the carry path only one device of the A-B pair under CI conducts (A and B differ), so the pull-down is M3 in series with M1 or M2, and the pull-up is M8 in series with M6 or M7. The pair (M1, M2, M6, M7) loads only A and B, which come from the operand inputs and not from the chain, so it takes the widest single-finger devices that the row holds (0.65 um nFET, 1.0 um pFET). The generate stack (M4, M5, M9, M10) is off the carry path and stays narrow, because its drains on CO_N add to every row's load. The CI devices trade their own drive against the load they put on the row before. With the calibration's constants at tt (Cg 1.111 fF/um, Rn 3.969 and Rp 12.77 kOhm um, ``doc/calibration.rst``) and the cell's own 1.36 fF on CO_N, the rise plus fall of one row, (Rn/Wn + Rn/0.65) C plus (Rp/Wp + Rp/1.0) C, is:

.. list-table::
   :header-rows: 1

   * - CI nFET (um)
     - CI pFET (um)
     - C on CO_N (fF)
     - fall (ps)
     - rise (ps)
     - sum (ps)
   * - 0.42
     - 0.63
     - 4.89
     - 76.1
     - 161.7
     - 237.8
   * - 0.42
     - 1.0
     - 5.30
     - 82.5
     - 135.5
     - 218.0
   * - 0.65
     - 0.84
     - 5.38
     - 65.7
     - 150.5
     - 216.3
   * - 0.65
     - 1.0
     - 5.56
     - 67.9
     - 142.0
     - 209.9

The pFET is three times as resistive as the nFET (Rp/Rn = 3.2), so the rising row sets the chain, and the CI pFET is drawn at the full 1.0 um. The CI nFET stays at 0.42 um. The wider ones in the table gain at most 4% on the sum and put up to 0.23 um more of gate on the row below. The cell drawn before the calibration (all nFETs 0.42 um, all pFETs 0.63 um) gives 91.3 and 195.9 ps, a sum of 287.2 ps, on the same reckoning.

Logical effort
~~~~~~~~~~~~~~

``sipitch effort sip_maj3i_1 sip_maj3i_2 --load 4``, run on 2026-12-20 in the working tree with the cells of commit 0106053, gives the figures below. Cin is Cg times the gate width on the pin. g is the worst over the side states in which CO_N follows the pin, p comes from the extracted wiring and drain junctions on CO_N (the drive of the worst arc of all three inputs, which is the generate stack), and τ = Cg (Rn + Rp) is 18.6 ps at tt and 24.5 ps at ss.

.. list-table::
   :header-rows: 1

   * - Pin
     - Cin tt (fF)
     - g rise tt
     - g fall tt
     - Cin ss (fF)
     - g rise ss
     - g fall ss
   * - A, B
     - 3.00
     - 6.54
     - 3.05
     - 2.82
     - 6.34
     - 3.35
   * - CI
     - 1.58
     - 2.17
     - 1.32
     - 1.48
     - 2.10
     - 1.45

CO_N carries 1.36 fF of its own at tt (p = 2.97 rising and 1.38 falling) and 1.44 fF at ss. The Liberty's CI capacitance is 2.31 fF at tt, 1.46 times Cg W, because it holds the gate overlap and the li1 of the pin.

The carry at 4 fF
~~~~~~~~~~~~~~~~~

At a load of 4 fF (the gate capacitance of the next row's CI pins, 1.42 um of gate in sip_maj3i_1 and 1.68 um in sip_sumi_1 at the calibration's 1.111 fF/um, with the track) and an input slew of 0.122 ns, the committed Liberty and the prediction of ``sipitch effort --load 4`` give, beside sky130_fd_sc_hd__maj3_1 driving inv_1 from the kit's Liberty at the same slew and load (``sipitch datasheet sip_maj3i_1 --load 0.004``, 2026-12-20, on the Liberty of 0106053):

.. list-table::
   :header-rows: 1

   * - CI to CO_N
     - Liberty tt (ps)
     - predicted tt (ps)
     - kit tt (ps)
     - Liberty ss (ps)
     - predicted ss (ps)
     - kit ss (ps)
   * - CI rising, CO_N falling
     - 105.1
     - 83.4
     - 214.3
     - 157.9
     - 129.9
     - 390.3
   * - CI falling, CO_N rising
     - 168.6
     - 136.9
     - 425.2
     - 228.6
     - 188.3
     - 875.5

The prediction is 0.79 to 0.83 times the Liberty at both corners, on both edges. The model leaves out the input ramp and the gate overlap (Miller) capacitance, which both lengthen the measured delay. How much of the gap each one explains was not measured. The pair of rows (rising plus falling) takes 274 ps at tt against 640 ps through maj3_1 and inv_1.

The carry net of an adder row carries more than 4 fF. It drives three pins: the next row's CI of sip_maj3i_1 and of sip_sumi_1, with 2.31 fF and 3.28 fF in the committed typical Liberty, and this row's CO_N of sip_sumi_1, with 1.65 fF. That is about 7.2 fF of pin capacitance before the track, so a row of the adder's carry chain is slower than this table.

Ring oscillator
~~~~~~~~~~~~~~~

``make ring`` (outside CI) runs ``benches/ring_sip_maj3i_1.sp``, a 31-stage ring of the extracted cell with A high and B low, so that each stage inverts CI, and ``benches/ring_maj3_1_inv_1.sp``, the same ring of sky130_fd_sc_hd__maj3_1 with inv_1, both extracted by ``signoff extract``. t_p is the period over 62. The prediction charges each cell with R times the gates and input wiring of the next stage plus its own capacitance, and averages the two edges. The run of 2026-12-20 in the working tree with the cells of 0106053 gave:

.. list-table::
   :header-rows: 1

   * - Ring
     - t_p tt (ps)
     - predicted tt (ps)
     - t_p ss (ps)
     - predicted ss (ps)
   * - sip_maj3i_1
     - 104.6
     - 76.3
     - 171.4
     - 108.1
   * - maj3_1 with inv_1
     - 269.3
     - 220.2
     - 461.0
     - 307.9

The same bench gave 133.1 ps at tt and 221.4 ps at ss for the cell drawn before the calibration (one run of 2026-12-20 on the layout that this change replaces). The self-loaded stage is 0.39 times that of the kit's pair at tt. The prediction is 0.63 to 0.73 times the measurement, less close than at 4 fF: in a self-loaded stage the gate overlap and the input ramp, which the model leaves out, are a larger share of the whole. The gap at ss was not traced further.

Layout
~~~~~~

Seven sites (3.22 um). Both networks read B, A, CI, A, B from left to right, with the nodes [pd_ci] M1 [VGND] M2 [pd_ci] M3 [CO_N] M4 [pd_ab] M5 [VGND] (and the same for the pFETs), so every gate is one straight poly line. CO_N is a loop of li1 over the generate stack with a riser over the B gate at the right. CI runs from its gate contact along the stack to a riser in the pd_ab and pu_ab node, which gives it both chain sites.

One connection uses met1 in the band: the two B gates (x 0.255 to 3.035 um, y 1.12 to 1.35 um). The only li1 track that crosses the CI column carries A, and poly cannot cross the A and CI gate columns. Magic's ``lef write`` puts this met1 into PIN B. A and B each keep an mcon site on a track outside the band.

The aim of six sites (five gate columns, 2.76 um) was not met. Each chain pin is a li1 piece from y = 0.85 to 1.87 um, so it blocks li1 across the middle of the cell, and only one li1 track passes the CI column, above CI's gate contact. In the order with CI in the middle and a straight CO_N riser (B A CI B A), the CI pin's site at y = 1.87 um lies among the 1.0 um pFETs, where the CO_N and pu_ci contacts beside the CI gate leave 0.25 um between their li1 against the 0.51 um that a li1 strip needs with its spacing (li.1, li.3). A and B must both cross the CO_N and CI strips there, and the band holds one met1 track (an mcon pad of 0.23 um, m1.2 spacing of 0.14 um and a 0.14 um wire need 0.51 um against its 0.48 um). In the order drawn, the pins sit where they do not cut the path from the pair to the stack, which lengthens the stack's inner node by 0.35 um and its rail node by 0.13 um, and the two steps in diffusion width need 0.325 um each (poly.7 with poly.4). The diffusion alone then spans 0.135 to 3.035 um, more than six sites hold. A 0.84 um CI pFET changes none of these limits. The gate contacts of B next to both cell edges need an npc band across the cell (npc.2 between abutting cells), which the layout carries as the mask hint ``MASKHINTS_NPC``.

``cells/sip_maj3i_1/draw.py`` writes the layout.

sip_maj3i_2
-----------

The carry cell at twice the drive, for a carry that leaves a stack into a long wire, as in the routed block's carry chain. It has the function, pins and chain sites of sip_maj3i_1. It is sized for four sky130_fd_sc_hd__inv_1 inputs (9.2 fF from the kit's Liberty at tt), because sip_cbuf_2, which the routed block will put there, is not drawn yet.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Gate width (um)
     - Chain sites (x at y = 0.85 um, x at y = 1.87 um)
     - Other mcon sites outside the band
   * - A
     - input
     - 5.40
     -
     - x 4.31 at y = 0.85 um
   * - B
     - input
     - 5.40
     -
     - x 4.995 at y = 1.87 um
   * - CI
     - input
     - 2.84
     - 0.60, 0.60
     -
   * - CO_N
     - output
     -
     - 5.335, 5.335
     -

Every device of sip_maj3i_1 is doubled, as two fingers of the same width: M1, M2 and M3 (nFETs of 0.65, 0.65 and 0.42 um) and M6, M7 and M8 (pFETs of 1.0 um) are written with mult = 2 in the schematic, and the generate stack is two stacks of its own, M4a and M5a (0.42 um nFETs, inner node pd_ab), M5b and M4b (pd_ba), M9a and M10a (0.63 um pFETs, pu_ab), M10b and M9b (pu_ba). The second stack has its series order swapped (B next to CO_N), which the layout needs. The drive of CO_N is that of sip_maj3i_1 halved in resistance: 9.45 kOhm falling and 20.3 kOhm rising for the worst arc at tt, from ``sipitch effort``.

``sipitch effort`` (the run named in the section on sip_maj3i_1) gives Cin 6.00 fF on A and B and 3.16 fF on CI at tt, with the logical efforts of sip_maj3i_1, and 3.58 fF of the cell's own on CO_N, of which the band met1 strip is a part. At 9.2 fF and a slew of 0.122 ns, beside sky130_fd_sc_hd__maj3_2 driving inv_2 (``sipitch datasheet sip_maj3i_2 --load 0.0092``, 2026-12-20, on the Liberty of 0106053):

.. list-table::
   :header-rows: 1

   * - CI to CO_N
     - Liberty tt (ps)
     - predicted tt (ps)
     - kit tt (ps)
     - Liberty ss (ps)
     - predicted ss (ps)
     - kit ss (ps)
   * - CI rising, CO_N falling
     - 107.3
     - 99.4
     - 250.6
     - 161.9
     - 155.3
     - 478.8
   * - CI falling, CO_N rising
     - 173.8
     - 163.2
     - 397.4
     - 236.4
     - 225.2
     - 759.4

The area is that of maj3_2 with inv_2 (15.01 um2), the CI capacitance 0.98 times that of maj3_2's C, and the rise plus fall energy of a CI edge 0.39 times the pair's at tt. Its output has no buffer, so its transitions are 3.0 to 3.3 times the inverter's on the CI arcs.

Layout
~~~~~~

Twelve sites (5.52 um). One diffusion strip each side holds, from left to right, the CI pair (sharing pd_ci between its fingers), the first generate stack, the B pair, the A pair and the second generate stack:

[CO_N] CI [pd_ci] CI [CO_N] A [pd_ab] B [VGND] B [pd_ci] B [VGND] A [pd_ci] A [VGND] A [pd_ba] B [CO_N]

and the same for the pFETs towards VPWR. Poly bridges carry B from the first stack's gate into the B pair and A from the A pair into the second stack's gate. A runs on a low li1 track and B on a high one.

One connection uses met1 in the band: CO_N, from the riser at the left end to the one at the right end, which carries the drains of M5b and M10b (x 0.145 to 5.45 um, y 1.215 to 1.505 um). li1 cannot make it, because the VGND and VPWR contacts of the three rail nodes cut the bottom and top of the cell, the pd_ci and pu_ci links take the nFET top and the middle of the pFETs, and A and B fill the two tracks between. Poly cannot carry a diffusion net across the gate columns. Magic's ``lef write`` puts the strip into PIN CO_N.

A bare strip of ten gate columns would be ten sites. The middle channel between the pd_ci link and the pu_ci link holds two li1 tracks, where a third would need 0.85 um against 0.81 um. B's wire therefore runs above A's and picks up B through a high poly contact on a stack gate next to the B pair, whose 1.0 um pFET diffusion must stay 0.25 um long (poly.7) and 0.235 um from that contact (about 0.28 um). The CI riser over the first CI gate, with the raised diffusion for its pd_ci contact, takes about 0.4 um, and B's contact on the last gate must clear the CO_N riser (about 0.12 um). No eleven-site arrangement was found. The chain sites at x = 0.60 and 5.335 um lie off the met2 track grid.

``cells/sip_maj3i_2/draw.py`` writes the layout.

sip_sumi_1
----------

The sum cell of the adder. S_N = !(((A|B|CI) & CO_N) | (A&B&CI)), the mirror sum, which reads the row's inverted carry from sip_maj3i_1. In the adder's odd rows A, B and CI arrive complemented and CO_N is the true carry, and because the sum is self-dual the same cell then gives S true.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Gate width (um)
     - Chain sites (x at y = 0.85 um, x at y = 1.87 um)
     - Other mcon sites outside the band
   * - A
     - input
     - 3.30
     -
     - x 2.57 at y = 0.85 um
   * - B
     - input
     - 3.30
     -
     - x 3.05 at y = 0.85 um
   * - CI
     - input
     - 1.68
     - 3.535, 1.89 and 3.535
     -
   * - CO_N
     - input
     - 0.84
     - 0.53, 0.53
     -
   * - S_N
     - output
     -
     -
     - x 0.19 and 3.875 at y = 0.51, 0.85 and 1.87 um, x 0.18 to 0.34 and 3.875 at y = 2.21 um

CO_N is a chain pin of this cell too, because the tiler joins CO_N of sip_maj3i_1 to it at the output jog.

The pull-down joins S_N through M4 (CO_N) to sn1, and sn1 to VGND through M1 (A), M2 (B) and M3 (CI) in parallel. In parallel with that branch, M5 (CI), M6 (B) and M7 (A) form a stack three high from S_N to VGND through sn2 and sn3. The pull-up has the same topology towards VPWR (sp1, sp2, sp3). CI and CO_N are on the devices next to the output.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Drain, gate, source
   * - M1
     - nfet_01v8
     - 0.65
     - 0.15
     - sn1, A, VGND
   * - M2
     - nfet_01v8
     - 0.65
     - 0.15
     - sn1, B, VGND
   * - M3
     - nfet_01v8
     - 0.42
     - 0.15
     - sn1, CI, VGND
   * - M4
     - nfet_01v8
     - 0.42
     - 0.15
     - S_N, CO_N, sn1
   * - M5
     - nfet_01v8
     - 0.42
     - 0.15
     - S_N, CI, sn2
   * - M6
     - nfet_01v8
     - 0.65
     - 0.15
     - sn2, B, sn3
   * - M7
     - nfet_01v8
     - 0.65
     - 0.15
     - sn3, A, VGND
   * - M8
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - sp1, A, VPWR
   * - M9
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - sp1, B, VPWR
   * - M10
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - sp1, CI, VPWR
   * - M11
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - S_N, CO_N, sp1
   * - M12
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - S_N, CI, sp2
   * - M13
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - sp2, B, sp3
   * - M14
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - sp3, A, VPWR

Sizing
~~~~~~

CI and CO_N are on the carry path: CI loads the chain of every row, and CO_N loads the carry cell of the same row. Their devices are therefore the narrowest that the row template allows (0.42 um, 1.68 um of CI gate in all, which is what the sizing of sip_maj3i_1 assumed), and the sum's drive comes from the A and B devices, which take the widest single-finger devices that the row holds (0.65 um nFETs, 1.0 um pFETs). The load of S_N is the row's inv_1 in even rows (2.3 fF in the kit's Liberty) and a strap to the stack's S port in odd rows, about 5 fF in all. The sum leaves the chain, so its delay adds to the adder's only once, at the last row.

``sipitch effort sip_sumi_1 --load 5``, run on 2026-12-20 in the working tree with the cells of commit b0650f2, gives:

.. list-table::
   :header-rows: 1

   * - Pin
     - Cin tt (fF)
     - g rise tt
     - g fall tt
     - Cin ss (fF)
     - g rise ss
     - g fall ss
   * - A, B
     - 3.67
     - 11.03
     - 4.27
     - 3.45
     - 10.69
     - 4.69
   * - CI
     - 1.87
     - 6.10
     - 2.17
     - 1.75
     - 5.92
     - 2.39
   * - CO_N
     - 0.93
     - 3.05
     - 0.95
     - 0.88
     - 2.96
     - 1.04

S_N carries 2.01 fF of its own at tt (p = 6.57 rising and 2.34 falling) and 2.11 fF at ss. The rising logical efforts are high because the 0.42 um CI and CO_N pFETs sit in every pull-up path. At 5 fF and a slew of 0.122 ns, the committed Liberty (``sipitch datasheet --adder-bit`` on the Liberty of b0650f2, 2026-12-20) and the prediction give:

.. list-table::
   :header-rows: 1

   * - Arc
     - Liberty tt (ps)
     - predicted tt (ps)
     - Liberty ss (ps)
     - predicted ss (ps)
   * - CI falling, S_N rising
     - 390.3
     - 426.3
     - 624.5
     - 586.8
   * - CI rising, S_N falling
     - 137.9
     - 151.8
     - 219.6
     - 236.7
   * - CO_N falling, S_N rising
     - 342.6
     - 426.3
     - 556.5
     - 586.8
   * - CO_N rising, S_N falling
     - 116.3
     - 132.5
     - 179.5
     - 206.5

Here the prediction lies above the Liberty (1.05 to 1.24 times at tt), where for sip_maj3i_1 it lay below. The prediction takes the worst side state's resistance for both edges, the path through one 0.42 um pFET of CI or CO_N and one other 0.42 um pFET (60.8 kOhm at tt), while the characterisation takes the slowest side state by simulation. Which state that was, and whether it is the one the prediction takes, was not compared.

The adder bit beside fa_1
~~~~~~~~~~~~~~~~~~~~~~~~~

``sipitch datasheet --adder-bit`` (part of ``make datasheet``) sets sip_maj3i_1 with sip_sumi_1 beside sky130_fd_sc_hd__fa_1, at an input slew of 0.122 ns with 5 fF on each output. CO_N drives the sum cell's CO_N pin besides the 5 fF, and the sum follows the carry through it (CI to CO_N to S_N), the path that a carry takes in a ripple adder. CO_N and S_N are the complements of COUT and SUM, so each edge stands beside the opposite edge of fa_1 (the CO_N rise beside the COUT fall). The energy rows compare one arc of each cell with the same output's arc of fa_1. The table below is that command's output on the Liberty of b0650f2 (2026-12-20).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt sipitch
     - tt fa_1
     - ss sipitch
     - ss fa_1
   * - CI to CO_N cell_rise (ps)
     - 209.7
     - 399.2
     - 287.4
     - 853.8
   * - CI to CO_N cell_fall (ps)
     - 124.9
     - 193.9
     - 191.9
     - 339.9
   * - CI to CO_N rise_transition (ps)
     - 210.2
     - 81.2
     - 300.3
     - 163.6
   * - CI to CO_N fall_transition (ps)
     - 97.4
     - 73.0
     - 162.1
     - 123.8
   * - CI to S_N cell_rise (ps)
     - 458.3
     - 463.3
     - 765.3
     - 1032.6
   * - CI to S_N cell_fall (ps)
     - 353.9
     - 517.2
     - 540.2
     - 1059.2
   * - CI to S_N rise_transition (ps)
     - 435.6
     - 88.9
     - 716.9
     - 176.8
   * - CI to S_N fall_transition (ps)
     - 124.0
     - 71.4
     - 200.6
     - 121.1
   * - carry arc rise plus fall energy (fJ)
     - 10.76
     - 17.42
     - 8.98
     - 11.09
   * - sum arc rise plus fall energy (fJ)
     - 12.60
     - 17.09
     - 10.35
     - 10.84
   * - leakage (pW)
     - 5.26
     - 7.30
     - 11.55
     - 9699.21
   * - area (um2)
     - 20.019
     - 20.019
     - 20.019
     - 20.019
   * - CI capacitance (fF)
     - 5.582
     - 4.523
     - 5.487
     - 4.398

The pair takes the area of fa_1 (16 sites against 16). Its carry takes 0.53 and 0.65 times the delay of fa_1's at tt and 0.34 and 0.56 at ss, and its CI loads 1.23 times the CIN of fa_1. The sum through the carry takes 0.99 and 0.68 times fa_1's at tt, and its rising edge has a transition 4.9 times slower. S_N has no buffer, and the Liberty holds the slowest side state, in which S_N rises through the 0.42 um CO_N and CI pFETs in series (A and B low). In a ripple adder CO_N cannot fall with A and B both low, so on the carry's own path one of the 1.0 um A and B pFETs conducts instead, and the table is pessimistic there.

Layout
~~~~~~

Nine sites (4.14 um). Both networks read CO_N, CI, B, A, A, B, CI from left to right, with the nFET nodes [S_N] M4 [sn1] M3 [VGND] M2 [sn1] M1 [VGND] M7 [sn3] M6 [sn2] M5 [S_N] and the same for the pFETs, so S_N sits at both ends and the three gate pairs nest without crossing. The two A gates sit side by side and share a poly bridge. Every gate contact sits at y = 1.075 um, the only height that keeps 0.19 um from the 0.65 um nFETs (licon.14) and 0.235 um from the 1.0 um pFETs (licon.9).

One connection uses met1 in the band: S_N, from the riser at the left end to the one at the right end (x 0.075 to 4.02 um, y 1.185 to 1.475 um). Every gate link and the sn1 and sp1 links lie between the two ends, so li1 cannot join them, and poly cannot carry a diffusion net. Magic's ``lef write`` puts the strip into PIN S_N.

The aim of eight sites (3.68 um) was not met. With every gate contact at y = 1.075 um, A's pin needs the 0.85 um track under its contact, so B and CI must both pass above it. Their left gates sit between the sn1 link over the VGND contact and the sp1 link under the VPWR contact, which can go no higher than 1.855 to 2.025 um, so each of them climbs one li1 level, and each climb is its own li1 column at the li1 pitch of 0.34 um (li.1 and li.3). The columns from the left are the S_N riser, the CO_N pin, the sn1 riser and sp1 drop, the VPWR contact, the sp1 riser, the CI climb, the B climb and the A pin stub. B's right gate follows 0.48 um on (poly.2 between the A and B contact pads at the same height), and CI's right gate 0.485 um on (the 0.25 um step to the narrow diffusion, poly.7, with poly.4). With the edge spacing that is 4.045 um. In the order of the plan (A B CI CO_N CI B A), S_N sits in the middle, and its li1 from the nFET to the pFET drains is a wall that A, B and CI all cross: poly carries one (CI, under a split CO_N column), the band one more, and the third has no route at any width.

CI carries 1.44 fF of wiring, the most of any pin, because its li1 runs from x = 0.925 to 3.62 um. The chain sites lie off the met2 track grid, as in sip_maj3i_2.

``cells/sip_sumi_1/draw.py`` writes the layout.

sip_prio_1
----------

One even row of the priority arbiter. GRANT = REQ & !KILL_IN and KILL_OUT_N = !(REQ | KILL_IN). The kill chain enters on KILL_IN and leaves complemented on KILL_OUT_N, for the next row's sip_priob_1.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Gate width (um)
     - Chain sites (x at y = 0.85 um, x at y = 1.87 um)
     - Other mcon sites outside the band
   * - REQ
     - input
     - 2.49
     -
     - x 0.685 at y = 0.85 and 1.87 um
   * - KILL_IN
     - input
     - 3.30
     - 1.87, 1.87
     -
   * - GRANT
     - output
     -
     -
     - x 2.515 at y = 0.51, 0.85, 1.87 and 2.21 um
   * - KILL_OUT_N
     - output
     -
     - 1.155 to 1.19, 1.155 to 1.19
     - also at y = 0.51 and 2.21 um

The circuit is an inverter on REQ (req_n), a NOR2 of KILL_IN and req_n that gives GRANT, and a NOR2 of REQ and KILL_IN that gives KILL_OUT_N. In both NOR2 pull-ups the KILL_IN pFET is the one next to the output, because the kill signal arrives last. Stacks are two high.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Drain, gate, source
   * - M1
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - req_n, REQ, VPWR
   * - M2
     - nfet_01v8
     - 0.42
     - 0.15
     - req_n, REQ, VGND
   * - M3
     - pfet_01v8_hvt
     - 1.00
     - 0.15
     - pu_grant, req_n, VPWR
   * - M4
     - pfet_01v8_hvt
     - 1.00
     - 0.15
     - GRANT, KILL_IN, pu_grant
   * - M5
     - nfet_01v8
     - 0.65
     - 0.15
     - GRANT, KILL_IN, VGND
   * - M6
     - nfet_01v8
     - 0.65
     - 0.15
     - GRANT, req_n, VGND
   * - M7
     - pfet_01v8_hvt
     - 1.00
     - 0.15
     - pu_kill, REQ, VPWR
   * - M8
     - pfet_01v8_hvt
     - 1.00
     - 0.15
     - KILL_OUT_N, KILL_IN, pu_kill
   * - M9
     - nfet_01v8
     - 0.65
     - 0.15
     - KILL_OUT_N, REQ, VGND
   * - M10
     - nfet_01v8
     - 0.65
     - 0.15
     - KILL_OUT_N, KILL_IN, VGND


Sizing
~~~~~~

KILL_OUT_N drives the next row's KILL_IN_N of sip_priob_1 (3.65 fF in its Liberty) and one row of track (0.5 fF), about 4.1 fF. Its NOR2 keeps the widest single-finger devices that the row holds (0.65 um nFETs, 1.0 um pFETs in series), as sky130_fd_sc_hd__nor2_1 does. GRANT leaves the stack, and the landed cell rose 1.8 times slower than nor2b_1's Y through a stack of 0.42 um pFETs, so its NOR2 now has the sizes of the KILL_OUT_N one. The req_n inverter drives only the two gates of req_n in GRANT's NOR2, and at 0.42 um it loads REQ with 0.84 um of gate instead of the landed 1.65 um. KILL_IN drives four gates (3.30 um), 0.87 times the capacitance of the pins of nor2_1 and nor2b_1 that it would drive in the kit's pair.

``sipitch effort sip_prio_1 --load 4.1``, run on 2026-12-20 in the working tree with the cells of commit 707e691, gives at tt (τ = 18.6 ps):

.. list-table::
   :header-rows: 1

   * - Pin
     - Output
     - Cin (fF)
     - g rise
     - g fall
   * - REQ
     - GRANT
     - 2.77
     - 1.41
     - 4.52
   * - KILL_IN
     - GRANT
     - 3.67
     - 5.04
     - 1.20
   * - REQ
     - KILL_OUT_N
     - 2.77
     - 3.80
     - 0.91
   * - KILL_IN
     - KILL_OUT_N
     - 3.67
     - 5.04
     - 1.20

Both outputs carry about 1.0 fF of their own (p = 1.36 rising and 0.32 falling). REQ reaches GRANT through the req_n inverter, so its logical efforts are those of the stage that REQ switches.

The kill chain at the arbiter's load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 4.1 fF and an input slew of 0.122 ns, from the committed Liberty (``sipitch datasheet sip_prio_1 --load 0.0041`` on the Liberty of 707e691, 2026-12-20), the prediction, and nor2_1 from the kit's Liberty at the same slew and load:

.. list-table::
   :header-rows: 1

   * - KILL_IN to KILL_OUT_N
     - Liberty tt (ps)
     - predicted tt (ps)
     - nor2_1 tt (ps)
     - Liberty ss (ps)
     - predicted ss (ps)
     - nor2_1 ss (ps)
   * - KILL_IN rising, KILL_OUT_N falling
     - 60.9
     - 31.2
     - 61.0
     - 85.6
     - 48.7
     - 100.0
   * - KILL_IN falling, KILL_OUT_N rising
     - 149.6
     - 130.5
     - 127.3
     - 200.5
     - 179.9
     - 189.0

The model has no input slew. Its largest gap is on the falling edge, where one 0.65 um nFET discharges 5.1 fF in 31 ps and the 0.122 ns input ramp is four times that.

GRANT at 5 fF (``make datasheet``, below) rises in 1.20 times the time of nor2b_1's Y from REQ and 1.02 times from KILL_IN at tt, and 1.06 and 0.89 times at ss, against 1.8 times before the resizing. An edge of REQ switches req_n, GRANT and KILL_OUT_N, so its 35 fJ compares with the 19 fJ of nor2b_1 and nor2_1 together, and the event appears in both outputs' tables.

Layout
~~~~~~

Seven sites (3.22 um), the width of the landed cell. The gate columns are REQ (the inverter), REQ and KILL_IN (the KILL_OUT_N NOR2), KILL_IN and req_n (the GRANT NOR2). The nFETs share one strip, [req_n] M2 [VGND] M9 [KILL_OUT_N] M10 [VGND] M5 [GRANT] M6 [VGND]. The pFETs take two strips, [req_n] M1 [VPWR] M7 [pu_kill] M8 [KILL_OUT_N] and [GRANT] M4 [pu_grant] M3 [VPWR]. Poly bridges join the two REQ columns and the two KILL_IN columns.

One connection uses met1 in the band: req_n, from the inverter at the left end to the req_n gate in the far column (x 0.115 to 3.00 um, y 1.12 to 1.35 um). Between them the KILL_OUT_N and GRANT nets each join an nFET drain to a pFET drain, and the VGND and VPWR contacts close the routes under and over them, so li1 cannot pass, and poly cannot cross the gate columns. A route over the pFETs would sit on the chain sites at y = 1.87 um. req_n is an inner net, so Magic's ``lef write`` puts the strip into OBS.

The aim of six sites was not met. Four nodes of the pull-up must end a diffusion strip (VPWR, req_n, GRANT and KILL_OUT_N), so it takes two strips: five gates of 0.15 um, four contacted ends of 0.26 um (licon.11, the 0.17 um contact and licon.5a), one contact of 0.27 um between two gates, two uncontacted gaps of 0.21 um (poly.2), the 0.27 um gap between the strips (diff/tap.3) and 0.135 um at each cell edge make 3.02 um, against 2.76 um for six sites. As drawn, the step from the 0.42 um inverter to the 0.65 and 1.0 um devices costs 0.325 um more (poly.7 with poly.4).

The landed cell's REQ could be reached only inside the band (design review finding 12). REQ now has sites at both jog heights, on the left of the chain sites, so the tiler must keep the chain track to the right of x = 0.685 um. ``cells/sip_prio_1/draw.py`` writes the layout, and the planted fault ``tests/faults/prio_req_kill_swap.patch`` swaps REQ and KILL_IN in this schematic, layout and script.

sip_priob_1
-----------

One odd row of the priority arbiter. GRANT = REQ & KILL_IN_N and KILL_OUT = REQ | !KILL_IN_N. The kill chain enters complemented on KILL_IN_N and leaves true on KILL_OUT, for the next row's sip_prio_1.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Gate width (um)
     - Chain sites (x at y = 0.85 um, x at y = 1.87 um)
     - Other mcon sites outside the band
   * - REQ
     - input
     - 1.68
     -
     - x 0.68 at y = 0.85 and 1.87 um
   * - KILL_IN_N
     - input
     - 2.49
     - 1.53, 1.53
     -
   * - GRANT
     - output
     -
     -
     - x 3.49 at y = 0.51, 0.85, 1.87 and 2.21 um
   * - KILL_OUT
     - output
     -
     - 1.87 to 2.12, 2.04 to 2.54
     -

The kill chain passes one gate: KILL_OUT = !(req_n & KILL_IN_N), a NAND2 of KILL_IN_N and req_n = !REQ from an inverter, with KILL_IN_N on the nFET next to the output. GRANT is a NAND2 of REQ and KILL_IN_N (inner net grant_n) followed by an inverter, the circuit of sky130_fd_sc_hd__and2_1. Stacks are two high.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Drain, gate, source
   * - M1
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - req_n, REQ, VPWR
   * - M2
     - nfet_01v8
     - 0.42
     - 0.15
     - req_n, REQ, VGND
   * - M3
     - pfet_01v8_hvt
     - 1.00
     - 0.15
     - KILL_OUT, req_n, VPWR
   * - M4
     - pfet_01v8_hvt
     - 1.00
     - 0.15
     - KILL_OUT, KILL_IN_N, VPWR
   * - M5
     - nfet_01v8
     - 0.65
     - 0.15
     - KILL_OUT, KILL_IN_N, pd_kill
   * - M6
     - nfet_01v8
     - 0.65
     - 0.15
     - pd_kill, req_n, VGND
   * - M7
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - grant_n, REQ, VPWR
   * - M8
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - grant_n, KILL_IN_N, VPWR
   * - M9
     - nfet_01v8
     - 0.42
     - 0.15
     - grant_n, KILL_IN_N, pd_grant
   * - M10
     - nfet_01v8
     - 0.42
     - 0.15
     - pd_grant, REQ, VGND
   * - M11
     - pfet_01v8_hvt
     - 1.00
     - 0.15
     - GRANT, grant_n, VPWR
   * - M12
     - nfet_01v8
     - 0.65
     - 0.15
     - GRANT, grant_n, VGND


Sizing
~~~~~~

KILL_OUT drives the next row's KILL_IN of sip_prio_1 (4.1 fF in its Liberty) and one row of track, about 4.6 fF. Its NAND2 takes the widest single-finger devices that the row holds (0.65 um nFETs in series, 1.0 um pFETs in parallel), as nand2b_1 does. GRANT leaves the stack through an inverter of the same size, and the NAND2 before it and the req_n inverter drive only gates inside the cell, so they stay at 0.42 um. KILL_IN_N then carries 2.49 um of gate, 0.94 times the capacitance of the pins of and2_1 and nand2b_1 that it would drive.

``sipitch effort sip_priob_1 --load 4.6`` (the run named under sip_prio_1) gives g = 1.90 rising and 1.82 falling from KILL_IN_N to KILL_OUT at tt, with Cin 2.77 fF and 0.94 fF of KILL_OUT's own. At 4.6 fF and 0.122 ns (``sipitch datasheet sip_priob_1 --load 0.0046`` on the Liberty of 707e691, 2026-12-20) beside nand2b_1 from the kit's Liberty:

.. list-table::
   :header-rows: 1

   * - KILL_IN_N to KILL_OUT
     - Liberty tt (ps)
     - predicted tt (ps)
     - nand2b_1 tt (ps)
     - Liberty ss (ps)
     - predicted ss (ps)
     - nand2b_1 ss (ps)
   * - KILL_IN_N rising, KILL_OUT falling
     - 79.2
     - 67.7
     - 80.1
     - 113.5
     - 105.5
     - 152.4
   * - KILL_IN_N falling, KILL_OUT rising
     - 108.9
     - 70.8
     - 111.9
     - 135.2
     - 97.4
     - 149.5

Two rows of the arbiter (sip_prio_1 into sip_priob_1, each at its load) pass the kill in 170 ps when it rises at the first row and 229 ps when it falls at tt, against 173 and 207 ps for nor2_1 into nand2b_1 from the kit's Liberty at the same loads, each stage taken at an input slew of 0.122 ns.

Layout
~~~~~~

Eight sites (3.68 um). The gate columns are REQ (the inverter), REQ and KILL_IN_N (GRANT's NAND2), KILL_IN_N and req_n (KILL_OUT's NAND2) and grant_n (GRANT's inverter). The nFETs take two strips, [req_n] M2 [VGND] M10 [pd_grant] M9 [grant_n] and [KILL_OUT] M5 [pd_kill] M6 [VGND] M12 [GRANT]. The pFETs share one strip, [req_n] M1 [VPWR] M7 [grant_n] M8 [VPWR] M4 [KILL_OUT] M3 [VPWR] M11 [GRANT], which widens at x = 1.925 um. Poly bridges join the two REQ columns and, across the nFET gap, the two KILL_IN_N columns.

One connection uses met1 in the band: req_n, from the inverter at the left end to the req_n gate (x 0.115 to 2.815 um, y 1.12 to 1.35 um), for the reason given under sip_prio_1 (here grant_n and KILL_OUT join nFET and pFET drains between them). grant_n crosses the same stretch in li1 on a low track (y 0.295 to 0.465 um) under the KILL_OUT contact. Magic's ``lef write`` puts the strip into OBS.

The aim of six sites was not met. The pFET strip is contacted in every gap, six gates of 0.15 um, two ends of 0.26 um and five contacts of 0.27 um with the edges make 3.04 um, more than six sites (2.76 um). Four nodes of the pull-down end a strip (req_n, grant_n, KILL_OUT and GRANT), so it takes two strips, 3.44 um with the edges, more than seven sites (3.22 um). As drawn, the diffusion spans 0.135 to 3.465 um. The area is 0.80 times that of and2_1 with nand2b_1 (12.51 um2).

As in sip_prio_1, REQ's sites sit left of the chain sites, so the tiler must keep the chain track right of x = 0.68 um. ``cells/sip_priob_1/draw.py`` writes the layout.

sip_cbuf_2 and sip_cbuf_4
-------------------------

The inverting carry repeaters, Y = !A. A repeater row (one of these cells with a tap) keeps the chain rule's invariant because it inverts the chain signal once, and repeater rows go in pairs. The routed block also drives each chain's output to its port through sip_cbuf_2 and then sip_cbuf_4. A and Y are both chain pins.

.. list-table::
   :header-rows: 1

   * - Cell
     - A gate width (um)
     - Chain sites of A (x at y = 0.85 and 1.87 um)
     - Chain sites of Y (x at y = 0.85 and 1.87 um)
     - Sites
     - Area (um2)
   * - sip_cbuf_2
     - 3.30
     - 0.17 to 0.26 (met1 track 0.17)
     - 0.61 to 0.77
     - 3
     - 3.754
   * - sip_cbuf_4
     - 6.60
     - 0.17 to 0.26 (met1 track 0.17)
     - 0.61 to 0.77 and 1.45 to 1.61 (track 1.53)
     - 5
     - 6.256

sip_cbuf_2:

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Drain, gate, source
   * - M1
     - nfet_01v8
     - 2 x 0.65
     - 0.15
     - Y, A, VGND
   * - M2
     - pfet_01v8_hvt
     - 2 x 1.00
     - 0.15
     - Y, A, VPWR


sip_cbuf_4:

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Drain, gate, source
   * - M1
     - nfet_01v8
     - 4 x 0.65
     - 0.15
     - Y, A, VGND
   * - M2
     - pfet_01v8_hvt
     - 4 x 1.00
     - 0.15
     - Y, A, VPWR


Sizing
~~~~~~

Each is sized to drive the carry into several rows of sip_maj3i_1's CI with the track, about 2.8 fF a row (2.3 fF of CI from the Liberty and 0.5 fF of track), at an electrical effort near 3: sip_cbuf_2 has the devices of sky130_fd_sc_hd__inv_2 for four rows (11.2 fF), and sip_cbuf_4 those of inv_4 for eight (22.4 fF). ``sipitch effort`` (the run named under sip_prio_1) gives A 3.67 and 7.33 fF of gate at tt, g = 1.26 rising and 0.60 falling (their pFET to nFET ratio of 1.54 is below Rp/Rn of 3.2, which the reference inverter of τ has), and Y 1.05 and 2.12 fF of its own.

At their loads and an input slew of 0.122 ns (``sipitch datasheet sip_cbuf_2 sip_cbuf_4 --load 0.0112`` and ``sipitch datasheet sip_cbuf_4 --load 0.0224`` on the Liberty of 707e691, 2026-12-20), beside the kit's inverters of the same devices at the same slew and load:

.. list-table::
   :header-rows: 1

   * - Arc
     - Liberty tt (ps)
     - predicted tt (ps)
     - kit tt (ps)
     - Liberty ss (ps)
     - predicted ss (ps)
     - kit ss (ps)
   * - sip_cbuf_2, 11.2 fF, A rising, Y falling
     - 64.0
     - 37.4
     - 64.0
     - 89.0
     - 57.8
     - 103.1
   * - sip_cbuf_2, 11.2 fF, A falling, Y rising
     - 111.8
     - 78.2
     - 101.2
     - 137.8
     - 106.8
     - 132.9
   * - sip_cbuf_4, 22.4 fF, A rising, Y falling
     - 62.6
     - 37.4
     - 64.8
     - 87.5
     - 57.9
     - 104.7
   * - sip_cbuf_4, 22.4 fF, A falling, Y rising
     - 111.4
     - 78.3
     - 111.2
     - 137.8
     - 106.9
     - 148.2

At 5 fF (``make datasheet``, in the tables below) the energies are 1.00 to 1.08 times the kit's and the A capacitances 1.03 to 1.09 times, the extra from the li1 that brings A to both jog heights. The prediction is 0.58 to 0.78 times the Liberty, lowest on the falling output, where the 0.122 ns ramp is three times the stage's own RC.

When a repeater pair pays for itself
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a stack, every row drives only the next row's CI, so the load of a row does not grow with the length of the chain, and the effort model gives every ripple row the same delay. A pair of repeater rows inserted into a ripple stack therefore never pays for itself. It adds two stages, and the carry cell that drives the first repeater sees 3.67 fF of A instead of the 3.45 fF of gate of the next adder row.

A pair pays where the carry must cross rows that hold no chain cell, so that one net runs n rows of track. From the effort figures at tt, with R the mean of the rising and falling drive of the carry path (sip_maj3i_1: (15.56 + 25.54) / 2 = 20.55 kOhm; sip_cbuf_2: (3.05 + 6.39) / 2 = 4.72 kOhm), the cells' own capacitances (1.36 and 1.05 fF), the next adder row's 3.45 fF of gate at the far end and 0.5 fF of track a row:

* unbuffered, sip_maj3i_1 drives the wire: 20.55 x (1.36 + 3.45 + 0.5 n) = 98.8 + 10.3 n ps,
* with a pair of sip_cbuf_2 after it: 20.55 x (1.36 + 3.67) + 4.72 x (1.05 + 3.67) + 4.72 x (1.05 + 3.45 + 0.5 n) = 146.9 + 2.36 n ps.

The pair pays for itself from about six rows of wire (n = 6.1). No bench has measured this case yet, so there is no measured figure beside the model's.

Layout
~~~~~~

Both cells are one row of fingers, supply, gate, Y, gate, supply, repeated, with the gates 0.42 um apart and the diffusion 0.135 um from each edge. One poly bar between the diffusions joins all gates to a poly contact at the left, and A's li1 runs up the left supply column over that contact (y 0.765 to 1.955 um), 0.22 um from the supply strips above and below it, which therefore carry one diffusion contact each. In sip_cbuf_4 the two Y drain strips meet in li1 at y = 1.075 to 1.245 um between the middle column's supply strips. Neither cell uses band metal, and both carry an npc mask hint across the cell, because the poly contact's npc sits 0.075 um from the left edge (npc.2 between abutting cells).

Both take the widths of the kit's inv_2 and inv_4: the fingers alone need 1.36 and 2.20 um, more than two and four sites. The extra contacts that the left supply column gives up cost no width. ``cells/sip_cbuf_2/draw.py`` and ``cells/sip_cbuf_4/draw.py`` write the layouts.

sip_inc_1
---------

One even row of the incrementer. S = A ^ CI and CO_N = !(A & CI). The carry enters on CI and leaves complemented on CO_N, for the next row's sip_incb_1.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Gate width (um)
     - Chain sites (x at y = 0.85 um, x at y = 1.87 um)
     - Other mcon sites outside the band
   * - A
     - input
     - 2.75
     -
     - x 0.41 at y = 0.85 and 1.87 um
   * - CI
     - input
     - 2.96
     - 0.89, 0.89
     -
   * - S
     - output
     -
     -
     - x 5.18 to 5.34 at y = 0.51, 0.85, 1.87 and 2.21 um (met1 track 5.27)
   * - CO_N
     - output
     -
     - 1.23, 1.23
     - also at y = 0.51 and 2.21 um

The circuit has four gates: a NAND2 gives CO_N, a second NAND2 of the same inputs gives nand_s, an OAI21 gives xnor = !((A | CI) & nand_s), the exclusive nor of A and CI, and an inverter gives S. CI, the late input of the carry chain, drives the NAND2's nFET next to CO_N, so that a rising CI does not have to move the inner node pd_nand as well.

The OAI21 reads nand_s and not the CO_N pin. In the incrementer CO_N always drives the next row, and an NLDM arc of S is indexed by the load of S alone, so an S stage that read CO_N would be slower in the stack than its Liberty table says. With the cell drawn before, whose OAI21 read CO_N, the ``inc_side_load`` bench of the sign-off (``sipitch side-load``, run by ``signoff sim`` on f6454b6, 2026-12-20) found CI to S rising 1.30 times the Liberty at tt with CO_N at its load in the stack (4.2 fF) and 3.2 times with CO_N at its max_capacitance, which would make static timing of the incrementer optimistic. The bench times every arc of S at seven loads of S with CO_N at 0.5 fF, at its load in the stack (the next row's CI_N from the committed Liberty and 0.5 fF of track) and at its max_capacitance, and holds the Liberty to 5% or 2 ps. On the cell described here it found no entry off by more than 2.0% at either corner in the sign-off of ``.ci/run`` on a clean clone of bcaadca.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Drain, gate, source
   * - M1
     - nfet_01v8
     - 0.65
     - 0.15
     - CO_N, CI, pd_nand
   * - M2
     - nfet_01v8
     - 0.65
     - 0.15
     - pd_nand, A, VGND
   * - M3
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - VPWR, A, CO_N
   * - M4
     - pfet_01v8_hvt
     - 0.63
     - 0.15
     - VPWR, CI, CO_N
   * - M5
     - nfet_01v8
     - 0.42
     - 0.15
     - xnor, nand_s, pd_oai
   * - M6
     - nfet_01v8
     - 0.42
     - 0.15
     - pd_oai, A, VGND
   * - M7
     - nfet_01v8
     - 0.42
     - 0.15
     - pd_oai, CI, VGND
   * - M8
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - VPWR, nand_s, xnor
   * - M9
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - pu_oai, A, xnor
   * - M10
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - VPWR, CI, pu_oai
   * - M11
     - nfet_01v8
     - 0.65
     - 0.15
     - S, xnor, VGND
   * - M12
     - pfet_01v8_hvt
     - 1.00
     - 0.15
     - VPWR, xnor, S
   * - M13
     - nfet_01v8
     - 0.42
     - 0.15
     - nand_s, CI, pd_nand_s
   * - M14
     - nfet_01v8
     - 0.42
     - 0.15
     - pd_nand_s, A, VGND
   * - M15
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - VPWR, A, nand_s
   * - M16
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - VPWR, CI, nand_s


Sizing
~~~~~~

CO_N drives the next row's CI_N of sip_incb_1 (5.15 fF in its Liberty) and one row of track, about 5.6 fF, and the carry's two edges alternate from row to row. A carry rising at sip_inc_1's CI falls through its two series nFETs and rises at sip_incb_1's CO through that cell's two series 1.0 um pFETs; a falling carry rises through sip_inc_1's one CI pFET and falls through sip_incb_1's one CI_N nFET. With both 0.65 um NAND2 nFETs (12.2 kOhm at tt) and the 25.5 kOhm of sip_incb_1's pull-up, the first pair of rows takes 37.7 kOhm of drive. The CI pFET sets the second. At 0.42 um (with sip_incb_1's 0.42 um CI_N nFET, 39.9 kOhm) the falling edge was the slower one: in a run of ``make carry`` on the cell drawn with it (2026-12-20, 9ff395e), the 16-bit chain took 2385 ps falling against 2009 ps rising at tt. A second run of the same bench with only that device set to 0.63 um in the extracted netlist gave 1882 and 2066 ps, and the cell was drawn so (29.7 kOhm). A wider pFET would speed the falling edge further but load every row's carry with more gate while the rising edge, which no single-finger pFET can shorten, stays the slower. The OAI21 (0.42 um) and the inverter (0.65 and 1.0 um, as in ha_1) are off the carry path. The second NAND2 drives only the two nand_s gates of the OAI21, so it takes the narrowest devices (0.42 um). In the stack each chain net keeps about the gate it had. On the net into CI, the copy's 0.84 um of CI gate takes the place of the 1.05 um of sip_incb_1's AOI21 that read CO. On the net out of CO_N, the OAI21's 0.84 um of CO_N gate is gone and sip_incb_1's second NOR2 adds 0.84 um of CI_N gate. The pins now hold the copies' gates, and the outputs carry less of their own.

The carry chain figures in the sizing above were measured on the cell drawn before this change. The chain of the cells described here is in the section on the incrementer's carry chain.

``sipitch effort sip_inc_1 sip_incb_1``, run on 2026-12-20 in the working tree with the cells of commit bcaadca, gives at tt (τ = 18.6 ps):

.. list-table::
   :header-rows: 1

   * - Pin
     - Output
     - Cin (fF)
     - g rise
     - g fall
   * - A
     - CO_N
     - 3.06
     - 5.00
     - 2.01
   * - CI
     - CO_N
     - 3.29
     - 3.59
     - 2.16
   * - A
     - S
     - 3.06
     - 5.00
     - 9.99
   * - CI
     - S
     - 3.29
     - 5.38
     - 10.75

CO_N carries 1.07 fF of its own at tt (p = 1.74 rising and 0.70 falling, from the worst arc of A), against 1.57 fF when the OAI21 read it. g and p for S are those of the stage that each pin switches first, a NAND2 or the OAI21. The logical efforts are those of one gate's devices over the whole pin capacitance, which now holds the second NAND2, so they are higher than those of the cell drawn before (3.47 and 1.39 from A to CO_N). At 5.6 fF and 0.122 ns, from the committed Liberty (``sipitch datasheet sip_inc_1 --load 0.0056`` on the Liberty of bcaadca, 2026-12-20), the prediction (``sipitch effort sip_inc_1 --load 5.6``), and ha_1's COUT and nand2_1's Y from the kit's Liberty (COUT is the true carry, so its fall stands beside the rise of CO_N):

.. list-table::
   :header-rows: 1

   * - CI to CO_N
     - Liberty tt (ps)
     - predicted tt (ps)
     - ha_1 tt (ps)
     - nand2_1 tt (ps)
     - Liberty ss (ps)
     - predicted ss (ps)
   * - CI rising, CO_N falling
     - 84.1
     - 81.4
     - 177.3
     - 84.4
     - 119.9
     - 126.4
   * - CI falling, CO_N rising
     - 147.3
     - 135.1
     - 222.8
     - 113.5
     - 194.9
     - 185.3

Layout
~~~~~~

Twelve sites (5.52 um), three more than the cell drawn before, whose OAI21 read CO_N, and two more than ha_1. The second NAND2 cost the three sites. The gate columns are A and CI (the carry NAND2), CI and A (the second NAND2), CI, A and nand_s (the OAI21) and xnor (the inverter), with three breaks in the nFET diffusion and none in the pFET diffusion: nFETs [VGND] M2 [pd_nand] M1 [CO_N], [nand_s] M13 [pd_nand_s] M14 [VGND], [pd_oai] M7 [VGND] M6 [pd_oai] M5 [xnor], [VGND] M11 [S]; pFETs [VPWR] M3 [CO_N] M4 [VPWR] M16 [nand_s] M15 [VPWR] M10 [pu_oai] M9 [xnor] M8 [VPWR] M12 [S]. CI reaches the second NAND2 by a poly bridge from the carry's CI gate across the first nFET break, under the CO_N and nand_s risers, and the OAI21 by li1 from a contact on a tab of that gate. xnor reaches the inverter through a poly arm into the last break. The carry's CI pFET gate sits 0.115 um right of its nFET's, so that its wider diffusion keeps 0.075 um from the A gate (poly.7 with poly.4) while its nFET moves left to let the nand_s strip start early enough for twelve sites.

One connection uses met1 in the band: the three A gates (x 0.265 to 3.835 um, y 1.12 to 1.35 um). li1 cannot carry A across the CI pin column, the CO_N riser and the nand_s riser, and poly cannot pass the CI gates between the A gates. Magic's ``lef write`` puts the strip into PIN A. A keeps its mcon sites at both jog heights outside the band (design review finding 13).

Eleven sites were not reached. The eight nFETs need three strips, because six nets (VGND with five devices, pd_oai with three, and CO_N, nand_s, xnor and S with one each) touch an odd number of them, and each break costs 0.94 um from gate to gate (two contacts with licon.11 and licon.5a, and diff/tap.3). The shortest nFET row is then 4.80 um, which rules out ten sites. Eleven sites hold that row, but in every order of the columns that keeps CI's poly bridge, an xnor or S riser (nFET drain to pFET drain) stands between the A and CI gates of the OAI21 and those of the second NAND2. Both A and CI must cross it, the band holds one met1 track (an mcon pad of 0.23 um, m1.2 spacing of 0.14 um and a 0.14 um wire need 0.51 um against its 0.48 um), and poly cannot pass under it past the nand_s and A gate lines. This was reasoned through for each order, and no eleven-site layout was drawn.

The CI pFET's VPWR contact is a single contact 0.47 um from its gate, past the step of its diffusion to 0.42 um; the extraction is capacitance only, so that source resistance is not in the figures. ``cells/sip_inc_1/draw.py`` writes the layout.

sip_incb_1
----------

One odd row of the incrementer. S = A ^ !CI_N and CO = A & !CI_N. The carry enters complemented on CI_N and leaves true on CO, for the next row's sip_inc_1.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Gate width (um)
     - Chain sites (x at y = 0.85 um, x at y = 1.87 um)
     - Other mcon sites outside the band
   * - A
     - input
     - 0.84
     -
     - x 0.60 to 0.74 at y = 0.85 um
   * - CI_N
     - input
     - 3.31
     - 1.76, 1.76
     -
   * - S
     - output
     -
     -
     - x 4.715 at y = 0.51 um, x 5.295 at y = 0.85 and 1.87 um, x 5.165 to 5.295 at y = 2.21 um (met1 track 5.27)
   * - CO
     - output
     -
     - 1.42, 1.42
     - also at y = 0.51 and 2.21 um

The carry passes one gate: CO = !(a_n | CI_N), a NOR2 of CI_N and a_n = !A from an inverter, with CI_N on the pFET next to the output. A second NOR2 of the same inputs gives nor_s, and S = !((a_n & CI_N) | nor_s) is an AOI21 that reads it, so S is off the carry path. (With nor_s = !a_n & !CI_N, S is high exactly when a_n equals CI_N, which is A ^ !CI_N.) The cell has 16 devices.

The AOI21 reads nor_s and not the CO pin, for the reason given under sip_inc_1. With the cell drawn before, whose AOI21 read CO, the ``incb_side_load`` bench (the same run) found CI_N to S falling 1.38 times the Liberty at tt with CO at its load in the stack (3.9 fF) and 5.1 times with CO at its max_capacitance. On the cell described here it found no entry off by more than 0.8% at either corner in the sign-off of ``.ci/run`` on a clean clone of bcaadca.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Drain, gate, source
   * - M1
     - nfet_01v8
     - 0.42
     - 0.15
     - a_n, A, VGND
   * - M2
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - a_n, A, VPWR
   * - M3
     - nfet_01v8
     - 0.42
     - 0.15
     - CO, CI_N, VGND
   * - M4
     - nfet_01v8
     - 0.42
     - 0.15
     - CO, a_n, VGND
   * - M5
     - pfet_01v8_hvt
     - 1.00
     - 0.15
     - CO, CI_N, pu_nor
   * - M6
     - pfet_01v8_hvt
     - 1.00
     - 0.15
     - pu_nor, a_n, VPWR
   * - M7
     - nfet_01v8
     - 0.42
     - 0.15
     - S, CI_N, pd_aoi
   * - M8
     - nfet_01v8
     - 0.42
     - 0.15
     - pd_aoi, a_n, VGND
   * - M9
     - nfet_01v8
     - 0.42
     - 0.15
     - S, nor_s, VGND
   * - M10
     - pfet_01v8_hvt
     - 0.63
     - 0.15
     - S, nor_s, pu_aoi
   * - M11
     - pfet_01v8_hvt
     - 0.63
     - 0.15
     - pu_aoi, CI_N, VPWR
   * - M12
     - pfet_01v8_hvt
     - 0.63
     - 0.15
     - pu_aoi, a_n, VPWR
   * - M13
     - nfet_01v8
     - 0.42
     - 0.15
     - nor_s, CI_N, VGND
   * - M14
     - nfet_01v8
     - 0.42
     - 0.15
     - nor_s, a_n, VGND
   * - M15
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - nor_s, CI_N, pu_nor_s
   * - M16
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - pu_nor_s, a_n, VPWR


Sizing
~~~~~~

CO drives the next row's CI of sip_inc_1 (5.08 fF in its Liberty) and one row of track, about 5.5 fF. The NOR2's pFETs are the widest single-finger devices (1.0 um) because a falling CI_N makes CO rise through both in series, the slower edge of the chain, and its CI_N nFET stays at 0.42 um because the other edge is a single device and the two edges of a pair of rows balance (see sip_inc_1). The inverter, the second NOR2 and the AOI21 are off the carry path. The AOI21's pFETs, a two-high stack towards S, are 0.63 um, between the 0.42 um of the landed cell and the 1.0 um of the NOR2, because S leaves the stack. The second NOR2 drives only the AOI21's two nor_s gates and takes the narrowest devices (0.42 um), so that its CI_N gates put on the chain net no more than the 0.84 um of the sum stage's carry gates that they replace. Its two 0.42 um pFETs in series make nor_s rise slowly, and S falls later than it did in the cell drawn before with CO at its load in the stack: CI_N to S falling at 0.5 fF takes 234.8 ps at tt and 391.9 ps at ss in the committed Liberty, against 222.6 and 331.5 ps that the ``incb_side_load`` bench measured on the cell drawn before (161.8 and 234.9 ps in its Liberty). S leaves the stack, so its delay adds once to the incrementer's worst path, where the chain's adds at every row.

``sipitch effort`` (the run named under sip_inc_1) gives CI_N 3.68 fF of gate at tt with g = 5.05 rising and 1.87 falling to CO, A 0.93 fF (the inverter), and 1.16 fF of CO's own (1.81 fF when the AOI21 read CO). At 5.5 fF and 0.122 ns (``sipitch datasheet sip_incb_1 --load 0.0055`` on the Liberty of bcaadca, 2026-12-20, and ``sipitch effort sip_incb_1 --load 5.5``) beside nor2b_1 from the kit's Liberty, which gives the same function:

.. list-table::
   :header-rows: 1

   * - CI_N to CO
     - Liberty tt (ps)
     - predicted tt (ps)
     - nor2b_1 tt (ps)
     - Liberty ss (ps)
     - predicted ss (ps)
     - nor2b_1 ss (ps)
   * - CI_N rising, CO falling
     - 87.7
     - 62.9
     - 73.6
     - 125.9
     - 98.1
     - 115.9
   * - CI_N falling, CO rising
     - 169.5
     - 170.1
     - 166.6
     - 229.8
     - 234.0
     - 257.3

nor2b_1 takes 0.84 to 1.12 times the delay here. Its 0.65 um nFETs give it the faster falling edge, and sip_incb_1's 1.0 um pFET stack the faster rising one at ss.

Layout
~~~~~~

Twelve sites (5.52 um), three more than the cell drawn before, whose AOI21 read CO, and two more than ha_1. The second NOR2 cost the three sites. The gate columns are A (the inverter), a_n and CI_N (the carry NOR2), CI_N and a_n (the second NOR2), and a_n, CI_N and nor_s (the AOI21). The nFETs share one strip, [a_n] M1 [VGND] M4 [CO] M3 [VGND] M13 [nor_s] M14 [VGND] M8 [pd_aoi] M7 [S] M9 [VGND]. The pFETs take three, [a_n] M2 [VPWR] M6 [pu_nor] M5 [CO], [nor_s] M15 [pu_nor_s] M16 [VPWR] and [pu_aoi] M12 [VPWR] M11 [pu_aoi] M10 [S], and pu_aoi joins its two ends in li1 over the VPWR contact between them. A poly bridge joins the carry NOR2's CI_N gate to the second NOR2's, under nor_s's li1, and a second bridge joins the second NOR2's a_n gate to the AOI21's. nor_s runs from its pFET drain down the pFET break to its nFET drain and on to the AOI21's nor_s gate.

One connection uses met1 in the band: a_n, from the inverter's drain at the left edge to the a_n bridge (x 0.115 to 3.73 um, y 1.12 to 1.35 um). The carry NOR2's CO and the second NOR2's nor_s each join an nFET drain to a pFET drain across the full height of the cell, so li1 cannot pass, and poly cannot cross the carry NOR2's CI_N column. a_n reaches the carry NOR2's gate in li1. a_n is an inner net, so Magic's ``lef write`` puts the strip into OBS.

Eleven sites cannot hold the pFET row. The carry strip ends at CO's contact at x 2.09 um, which the chain sites of CO and CI_N fix, and the next diffusion starts 0.27 um further (diff/tap.3). The five pFETs of the sum need two strips, because pu_aoi and VPWR each touch three of them and S and nor_s one each. With 0.26 um at each of the four strip ends (licon.11, the contact and licon.5a, more than poly.7 asks), 0.75 um of gates and 0.75 um between them (two contacted gaps and one of poly.2), their diffusion ends at x 5.17 um or more, past the 5.06 um of eleven sites. The nFET row is not the limit. A search of the column orders (outside ``make``) found that a sum stage of an OAI21 of A, CI_N and their NAND2 allows both rows with a single break in all, but only with the carry NOR2 moved away from its place beside the inverter, which moves the chain sites of CO and CI_N. It was not drawn. The two secondary chain sites of the cell drawn before, CI_N at x 3.065 um (y = 0.85 um) and CO at x 2.10 um (y = 1.87 um), were on li1 branches to the AOI21 that the second NOR2 removed.

A has one mcon site outside the band, at y = 0.85 um; the 1.87 um track is closed by a_n's li1. In FS rows the output jog lies on that track, so a chain track left of x = 0.60 um would cover it, and the tiler must keep the chain track on the right (as sip_inc_1's CI is). ``cells/sip_incb_1/draw.py`` writes the layout.

Carry chain of the incrementer
------------------------------

``make carry`` (outside CI) runs ``benches/carry_inc16.sp``, 16 rows of the extracted sip_inc_1 and sip_incb_1 alternating from bit 0, every A high and each S loaded by 2 fF, the first CI driven by an extracted sky130_fd_sc_hd__buf_1 from a ramp of 0.122 ns and the last CO loaded by one more sip_inc_1; and ``benches/carry_ha16.sp``, the same with 16 sky130_fd_sc_hd__ha_1 chained COUT to B. The delay runs from the 50% point of the input at buf_1 to that of the last carry. The prediction adds R times C of each stage from ``sipitch effort`` through buf_1 and the 16 bits, with a step input. The run of 2026-12-20 in the working tree with the cells of bcaadca gave:

.. list-table::
   :header-rows: 1

   * - Chain
     - Corner
     - Input rising (ps)
     - predicted (ps)
     - Input falling (ps)
     - predicted (ps)
     - Slower over faster
   * - incrementer
     - tt_025C_1v80
     - 1991.8
     - 1965.8
     - 1874.9
     - 1568.4
     - 1.06
   * - ha_1
     - tt_025C_1v80
     - 2431.6
     - 2259.9
     - 2978.9
     - 2663.4
     - 1.23
   * - incrementer
     - ss_100C_1v60
     - 3102.4
     - 2726.6
     - 2973.2
     - 2170.6
     - 1.04
   * - ha_1
     - ss_100C_1v60
     - 4087.7
     - 3251.2
     - 4916.1
     - 3604.2
     - 1.20

The incrementer's slower edge is 0.67 times ha_1's slower edge at tt and 0.63 times at ss, within the aim of 0.7 (one inverting gate a bit against ha_1's two), and its two edges lie within 1.06 and 1.04 of each other, within the aim of 1.3. Edge for edge the rising input takes 0.82 and 0.76 times ha_1's, and the falling input 0.63 and 0.60 times. The cells drawn before this change, whose sum stages read the carry outputs, gave 2067.8 and 1888.4 ps at tt and 3230.1 and 2995.4 ps at ss (a run of 2026-12-20 on 48f4947): moving the sum stages' gates from each carry output to the copies on the chain inputs made the rising input 3.7 and 4.0% faster and the falling input 0.7% faster. With the landed cells the same bench gave 4849 ps rising and 2444 ps falling at tt (a run of 2026-12-20 on dac38e1), 1.99 and 0.82 times ha_1's. The prediction is 0.88 to 0.99 times the measurement on the rising input and 0.73 to 0.84 times on the falling one, and 0.73 to 0.93 times for ha_1.
