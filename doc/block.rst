Routed block
============

The routed block shows that the library's row cells can be placed and routed by OpenROAD next to the kit's cells. It is an OpenROAD-flow-scripts design on the sky130hd platform in ``block/``, read with the committed LEF (``lef/``), the committed typical Liberty (``lib/sipitch__tt_025C_1v80.lib``) and the GDS that Magic writes into ``build/gds/``. ``make block`` runs the flow in ``build/block/flow`` with the cores it is given and copies ``6_final.odb`` and ``6_final.gds`` to ``build/block/``, where the ``[routed]`` views of the sign-off configuration point. The flow's own ``make lvs`` is not used. The sign-off's ``routed`` check runs DRC and LVS on the final GDS.

Design
------

The top, ``block/sip_block.v``, is written by hand until the tiler exists. It holds three chains of the drawn row cells, with every row in the polarity that the chain rule gives it, and drives each chain's output to its port through sip_cbuf_2 and then sip_cbuf_4, as the plan's block will. The placer is free to put each instance anywhere and in either orientation.

.. list-table::
   :header-rows: 1

   * - Chain
     - Rows
     - Cells
     - Ports
   * - adder
     - 6
     - sip_maj3i_1 with sip_sumi_1 in each row, except the top row, whose carry cell is sip_maj3i_2, which drives the carry out of the chain. The even rows drive S through an inv_1. The odd rows take A and B through two sky130_fd_sc_hd__inv_1 and give S and the carry true, as the adder's odd rows do.
     - ``add_a[5:0]``, ``add_b[5:0]``, ``add_ci``, ``add_s[5:0]``, ``add_co``
   * - incrementer
     - 8
     - sip_inc_1 in the even rows and sip_incb_1 in the odd rows.
     - ``inc_a[7:0]``, ``inc_ci``, ``inc_s[7:0]``, ``inc_co``
   * - arbiter
     - 8
     - sip_prio_1 in the even rows and sip_priob_1 in the odd rows.
     - ``arb_req[7:0]``, ``arb_kill_in``, ``arb_grant[7:0]``, ``arb_kill_out``

The block is combinational. ``block/constraint.sdc`` bounds every path from an input port to an output port with a virtual clock of 10 ns, input and output delays of 2 ns, a driving cell of sky130_fd_sc_hd__buf_1 on the inputs and 5 fF on the outputs.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``DIE_AREA``, ``CORE_AREA``
     - 0 0 45 45, 5 5 40 40 (um)
     - The platform's met4 and met5 power grid stops with PDN-0185 in a core under about 28.8 um wide and 11 rows high. The core of 35 um gives 12 rows.
   * - ``PLACE_DENSITY``
     - 0.35
     - The cells fill about a third of the core.
   * - ``DONT_BUFFER_PORTS``
     - 1
     - The ports reach the chain cells directly. A first run without it on 2026-12-20, outside CI, put 38 port buffers (380 um2) into the block, more than the cells themselves.
   * - ``OR_SEED``
     - 1
     - A fixed seed for the placer.

Results
-------

The figures below are from the ``make block`` stage of ``.ci/run`` on a clean clone of bcaadca, after the incrementer pair took a second copy of its carry gate for its sum, run on 2026-12-20 on 8 cores. They are read from the flow's ``6_report.json`` and ``6_finish.rpt``, from the detailed router's log and from the sign-off's ``report.json``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - instances, without fill
     - 57: 34 row cells of the library (five sip_maj3i_1, one sip_maj3i_2, six sip_sumi_1, three each of sip_cbuf_2 and sip_cbuf_4 and four of each other cell), 9 inv_1 and 14 taps
   * - fill instances
     - 114
   * - orientation of the library's cells
     - 17 in R0 and 17 in MX
   * - cell area
     - 402.9 um2 (351.6 um2 of the library's cells, 33.8 um2 of inv_1, 17.5 um2 of taps)
   * - core area
     - 1126.1 um2
   * - utilisation
     - 35.8%
   * - wire length
     - 820 um (met1 207 um, met2 448 um, met3 163 um), 304 vias
   * - detailed routing violations
     - 0
   * - worst setup slack
     - 4.02 ns, from ``add_b[0]`` to ``add_s[5]`` through the six adder rows (1.98 ns after the 2 ns input delay)
   * - worst hold slack
     - 4.10 ns
   * - sign-off ``routed``
     - 12 of 12 items. Each of the nine drawn row cells is used as now drawn, Magic's DRC and the KLayout deck find no violation, and LVS matches 394 devices.

Earlier runs of the same stage: with the incrementer pair whose sum stages read the carry outputs (9a8a303) 57 instances, 372.9 um2, 881 um and 4.01 ns on the same adder path; with the four central cells alone (ad4084d) the block had 38 instances, 227.7 um2 of cells, 517 um of wire and a worst setup slack of 3.56 ns; with a carry chain of sip_maj3i_1 and sip_maj3i_2 (0106053) 42 instances, 254.0 um2, 583 um and 3.52 ns; with the adder bits (b0650f2) 51 instances, 332.8 um2, 702 um and 3.52 ns, each worst path from ``inc_ci`` to ``inc_co``; and with sip_priob_1 and the repeaters but the incrementer pair as first drawn (707e691) 57 instances, 387.9 um2, 839 um and 3.46 ns, from ``inc_a[0]`` to ``inc_co``. The redrawn incrementer pair took the worst path off the incrementer.

The slack comes from OpenSTA in the flow, at the typical corner only, with the parasitics that the flow estimates. The sign-off does not judge the block's timing, antennas or density.
