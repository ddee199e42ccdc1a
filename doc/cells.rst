Cells
=====

Every cell is a row cell on the unithd site (0.46 um wide, 2.72 um high) that abuts sky130_fd_sc_hd. The VGND and VPWR rails are met1, 0.48 um wide, centred on y = 0 and y = 2.72 um, with the li1 rails and mcon under them as in the kit. Signal wiring and pins are li1, and short poly bridges join gates in adjacent columns. The cells carry no taps, no met1 above the signal area and no met2.

Port order follows the kit: inputs, outputs, then VPWR, VGND, VPB and VNB. The schematic (``cells/NAME/NAME.sch``), the port numbers of the layout (``cells/NAME/NAME.mag``) and the committed LEF (``lef/NAME.lef``) use the same order.

Every chain pin covers y = 0.85 um and y = 1.87 um in li1 with room for an mcon, so that the tiler can land the met1 jogs of the chain track in either orientation. ``make chain`` checks this on the layout. The chain sites in the table of each cell are those that ``make chain`` printed for these layouts on 2026-12-19.

Areas and checks below are from the sign-off run named in each section, and device sizes are from the schematic netlist that LVS matched to the layout.

Sizing
------

The cells were sized before the calibration existed, from the row template and the li1 routing. Each device is a single finger, and stacked devices are drawn at the width of the stage's other devices rather than at twice it. The pFET to nFET ratio is about 1.5, as in sky130_fd_sc_hd__inv_1 (1.0/0.65 um). The sizing by logical effort from the calibration's Cg, Rn and Rp for each cell's load in the datapath is not done yet and has a row in ``signoff/pending``.

Area
----

The areas below are the figures ``sip_maj3i_1.area_um2`` and ``sip_prio_1.area_um2`` of ``signoff run signoff/sipitch.toml`` (signoff 1.6c) run by ``make`` on 2026-12-19 on the layouts that this page describes. The kit's areas are read from the sizes in its LEF.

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
     - 8
     - 3.68
     - 10.01
     - sky130_fd_sc_hd__maj3_1 (3.68 um) with inv_1 (1.38 um)
     - 13.76
     - 0.73
   * - sip_prio_1
     - 7
     - 3.22
     - 8.76
     - sky130_fd_sc_hd__nor2_1 (1.38 um) with nor2b_1 (2.30 um)
     - 10.01
     - 0.88

The kit's pair for sip_maj3i_1 has 16 devices (12 of 0.42 um, and 0.65/1.0 um in each output stage) against ten, and the pair for sip_prio_1 has ten devices against ten. Areas alone say nothing yet about speed; delay, energy and leakage beside the kit's follow with the characterisation.

sip_maj3i_1
-----------

The carry cell of the adder. CO_N = !((A&B) | (A&CI) | (B&CI)), an inverted majority. The adder's odd rows receive A, B and CI complemented, and because the majority is self-dual the same cell then gives CO true.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Gate width (um)
     - Chain sites (x at y = 0.85 um, x at y = 1.87 um)
   * - A
     - input
     - 2.10
     -
   * - B
     - input
     - 2.10
     -
   * - CI
     - input
     - 1.05
     - 1.50 to 2.69, 2.69
   * - CO_N
     - output
     -
     - 3.03, 3.03

The circuit is the ten-device mirror carry. The pull-down has A and B in series (inner node pd_ab), in parallel with CI in series with A and B in parallel (inner node pd_ci). The pull-up has the same topology towards VPWR (pu_ab, pu_ci). CI drives the devices next to the output, because the carry arrives last. Both networks read B, A, CI, A, B from left to right, so every gate is one straight poly line. Stacks are two high.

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
     - pd_ci, B, VGND
   * - M2
     - nfet_01v8
     - 0.42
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
     - 0.63
     - 0.15
     - pu_ci, B, VPWR
   * - M7
     - pfet_01v8_hvt
     - 0.63
     - 0.15
     - pu_ci, A, VPWR
   * - M8
     - pfet_01v8_hvt
     - 0.63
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

The nFETs are 0.42 um because, in eight sites, the channel between the rows holds four li1 levels (the CI contact, A, B and the pu_ci link), and a wider nFET would break the spacing between B and the pu_ci link. The VGND and VPWR contacts of the A and B branch lie right of the CO_N riser, which leaves about 1.07 um of source diffusion in series with M5 and M10. That branch is off the CI path.

sip_prio_1
----------

One even row of the priority arbiter. GRANT = REQ & !KILL_IN and KILL_OUT_N = !(REQ | KILL_IN). The kill chain enters on KILL_IN and leaves complemented on KILL_OUT_N.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Gate width (um)
     - Chain sites (x at y = 0.85 um, x at y = 1.87 um)
   * - REQ
     - input
     - 3.30
     -
   * - KILL_IN
     - input
     - 2.49
     - 1.19 to 1.38, 1.38
   * - GRANT
     - output
     -
     -
   * - KILL_OUT_N
     - output
     -
     - 1.72 to 2.08, 1.72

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
     - 1.00
     - 0.15
     - req_n, REQ, VPWR
   * - M2
     - nfet_01v8
     - 0.65
     - 0.15
     - req_n, REQ, VGND
   * - M3
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - pu_grant, req_n, VPWR
   * - M4
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - GRANT, KILL_IN, pu_grant
   * - M5
     - nfet_01v8
     - 0.42
     - 0.15
     - GRANT, KILL_IN, VGND
   * - M6
     - nfet_01v8
     - 0.42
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

The KILL_OUT_N stage drives the next row's KILL_IN and has the largest single-finger devices that the row template holds (0.65 um nFET, 1.0 um pFET, as in sky130_fd_sc_hd__nor2_1). The GRANT stage leaves the stack and uses 0.42 um devices. The req_n inverter is 0.65/1.0 um because it shares its source diffusions with M7 and M9, and a step in diffusion width there would need more width than the seven sites hold.
