Design review
=============

The plan of the library was read in three rounds. The first round's nine findings, the second round's cases and the findings of the round on met1 inside leaf cells are listed below with the fix that the plan took and the test or run that covers each. Where the part concerned does not exist yet, the entry says "not built yet" and the part has a row in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The routed block could not be built until the tiler and the later cells existed. Its top instantiated the 16-bit datapaths, so synthesis stopped at ``hierarchy -check``, and ``routed`` stayed open while more cells were added.
     - high
     - Until the tiler lands, ``block/`` has a hand-written top with chains of the central cells. Every change that adds a row cell adds it to the block.
     - signoff ``routed``, which passes with the four central cells in ``block/`` (``doc/block.rst`` names the run).
   * - 2
     - A 0.36 um nFET entered as sky130_fd_pr__nfet_01v8 cannot be simulated (no model bin under 0.42 um at L = 0.15 um), and Magic extracts such an scnfet as sky130_fd_pr__special_nfet_01v8, so LVS reports a device mismatch.
     - high
     - nFETs from 0.36 um to under 0.42 um are special_nfet_01v8 in the schematic.
     - LVS and a schematic simulation of the first cell with such a device. Not built yet: every nFET of the nine drawn cells is 0.42 um or wider.
   * - 3
     - CI passed 60 minutes on a 2-core machine once characterisation, the proof benches, the faults and the logic check of the datapath cells were added.
     - high
     - The comparison and the exhaustive adder run outside CI. Each datapath cell gives a short ``vectors`` list. The budget is kept in core-minutes, and the random counts are 1,000 and the transient 100 pairs.
     - Stage times in ``doc/ci.rst``, on all cores and under ``taskset -c 0,1``. Recorded for the stages that exist (tests, views, calibration, characterisation, the routed block, sign-off). The proof benches and the datapath faults are not built yet.
   * - 4
     - The exhaustive 8-bit adder (55 to 100 minutes a corner) passed the sign-off's default 30-minute bench limit, and a pending row "until CI can hold it" could never clear.
     - high
     - ``signoff/proof.toml`` with ``minutes = 180``. A release needs a passing ``make proof`` on the release commit. The row ``proof:add8_exhaustive`` stands while no recorded passing run matches the current inputs' fingerprint.
     - A ``make proof`` run and a test that the row is present when the fingerprints differ. Not built yet (``proof:add8_exhaustive`` is pending).
   * - 5
     - A DC sweep can miss a cut inner node. With the pull-up inner node of sip_maj3i_1 cut, leakage pulls the floating output to the correct value, so the bench reports no mismatch.
     - medium
     - The planted cut is the pull-down inner node. add16_transient is built from two-pattern pairs that first set the node wrong. A bench is credited with a stuck-open fault only after a run shows that it catches it.
     - The ``[[fault]]`` entry's run. Not built yet (``fault:maj3i_pd_ci_cut`` is pending). The inner node is named ``pd_ci`` in the schematic of sip_maj3i_1.
   * - 6
     - ``sipitch verilog`` overwrote the committed models in CI, so a stale committed model passed, and a ``[[rebuilt]]`` entry would have compared the file with itself.
     - medium
     - It writes ``build/verilog/NAME.v`` from the committed typical Liberty, and ``[[rebuilt]]`` compares that with ``cells/NAME/NAME.v``.
     - signoff ``rebuilt``, whose ``[[rebuilt]]`` entry pairs ``cells/*/*.v`` with ``build/verilog/*.v``. The models of all nine cells passed it in the sign-off of ``.ci/run`` on a clean clone of dc3a4ae (20 of 20 rebuilt items).
   * - 7
     - The locked count rows read ``BENCH.vectors``, but the benches were planned to print only ``mismatches``, so all seven count rows would fail on every run.
     - medium
     - Every proof bench prints ``vectors = N``, counted from the outputs read back and compared.
     - The locked count rows. Not built yet (each ``sipitch:spec:*_count`` row is pending).
   * - 8
     - add8_edges was described as 4,096 vectors, but 64 patterns for each operand and both carry-in values give 8,192.
     - medium
     - A is taken from 64 patterns and B from 32, with both CI values, which gives 4,096.
     - The locked row ``add8_edges_count``. Not built yet.
   * - 9
     - One repeater row in sip_inc16 put bit 15 in an N row, so CO left the stack complemented and read 0 for A = 0xFFFF and CI = 1.
     - low
     - Repeater rows are inserted in pairs.
     - A tiler test that refuses an odd count. Not built yet (``tiler`` is pending).

Second round
------------

The second round's cases were found by reading the plan. Each is entered here once it has been judged.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Nothing joins the supply rails of a tiled datapath. In a 16-row stack the VPWR rails at y = 2.72, 8.16, 13.60 um and so on are eight separate met1 strips on eight n-wells, and the nine VGND rails meet only through taps and the substrate. If every rail carries a VPWR or VGND label, Magic joins them by name, LVS matches and the proof powers every row, while the real layout fed at one rail powers two rows of sixteen. The case holds by reading the plan: leaf cells carry no met2 and the tiler draws only met1 straps inside a row and the chain track.
     - high
     - The tiler joins every VPWR rail and every VGND rail with vertical met2 straps and vias clear of the chain track, and labels each supply on one shape only, so that LVS tests the connection. The rule is in the tiler's description in ``doc/datapath.rst``.
     - Not built yet (``tiler:supply_straps`` is pending). The tiler's LVS with one label for each supply will cover it.

Met1 inside leaf cells
----------------------

Two cells showed that li1 and poly alone cost area and speed, so the plan lets a cell wire in met1 inside a band between the jog tracks, as the kit does in fa_1, xor3_1 and dfxtp_1. One reader read that change against the whole plan, hunting failures at limits and mode changes. The findings keep the plan's numbers 10 to 13. sip_maj3i_1 (the two B gates) and sip_maj3i_2 (the two ends of CO_N) are the first cells with band metal.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The band as first written (y = 1.105 to 1.615 um) left 0.125 um between band metal and the via1 pad (M1M2_PR, 0.26 um) that the tiler places where the chain track meets a jog at y = 0.85 or 1.87 um, where met1 spacing (m1.2) asks 0.14 um.
     - high
     - The band is y = 1.12 to 1.60 um, 0.14 um from a via1 pad and 0.155 um from an mcon pad.
     - signoff ``drc`` and ``abutment`` pass on sip_maj3i_1 and sip_maj3i_2, whose band metal lies within y = 1.12 to 1.60 um (the sign-off of ``.ci/run`` on a clean clone of 0106053). The via1 pads themselves come with the tiler, and the datapath's DRC is not built yet (``tiler`` is pending).
   * - 11
     - Magic's ``lef write`` puts band metal that joins a pin's net into that pin's geometry, so a tiler reading only OBS would see an empty band and cross it with a strap, shorting two nets.
     - high
     - The tiler counts every non-rail met1 shape, pin or OBS, as occupied.
     - Not built yet (``tiler`` is pending). Both cells are such cases: the band met1 of sip_maj3i_1 is in PIN B of ``lef/sip_maj3i_1.lef``, and that of sip_maj3i_2 in PIN CO_N of ``lef/sip_maj3i_2.lef``.
   * - 12
     - Some pins could be reached only inside the band (REQ of sip_prio_1, and A of sip_maj3i_1 as drawn before the calibration), and the chain jogs can wall them off when the chain track sits on the far side.
     - medium
     - Every signal pin keeps an mcon site on a track outside the band. Until each cell does, the tiler places the chain track on the side where no jog passes over a band-only pin, and checks it.
     - The redrawn sip_maj3i_1 and sip_prio_1 and the new cells give every input a site on y = 0.85 or 1.87 um (their sections in ``doc/cells.rst``). ``make chain`` checks every signal pin of every drawn cell for such a site, with tests of a pin one unit short of a site, a pin only inside the band and a missing pin. Every signal pin of every drawn cell passes it since the redraws of sip_prio_1 and the incrementer pair. The redrawn sip_prio_1 gives REQ sites at both jog heights. The tiler test is not built yet (``tiler`` is pending).
   * - 13
     - A of sip_inc_1 (li1 y = 1.53 to 1.825 um) and of sip_incb_1 (1.655 to 1.825 um) has no mcon site on the met1 track grid. Its pad reaches within 0.07 um of the 1.87 um strap in N rows and overlaps the 0.85 um strap in FS rows of sip_incb_1.
     - medium
     - A's li1 covers a track outside the band in both cells, in the redraw of the incrementer pair.
     - The redraw of the incrementer pair gives A an mcon site at both jog heights in sip_inc_1 and at y = 0.85 um in sip_incb_1, and the pin-site check of ``make chain`` (finding 12) passes on both cells.
