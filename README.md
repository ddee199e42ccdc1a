# sipitch

sipitch is a SKY130 standard-cell library for bit-sliced arithmetic, with the Python package that checks, characterises and tiles it. Each bit of a datapath is one 2.72 um row of sky130_fd_sc_hd height. Rows are stacked so that the carry (or kill) signal passes from one row to the next on a fixed metal2 track, by abutment, with no routing between rows. The library exists to measure what such a packed, pitch-matched datapath saves over the same Verilog synthesised, placed and routed with sky130_fd_sc_hd.

Every leaf cell is a row cell on the unithd site. It abuts sky130_fd_sc_hd cells, uses li1 for its signal wiring and pins (with met1 in a band between the jog tracks where li1 and poly cannot make a connection), and leaves the other met1 tracks and all of met2 to the tiler and the router.

## Set-up

Two commands do all the set-up on a machine with the tools listed below.

| Command | What it does |
|---|---|
| `make` | builds every view from source (schematic netlists, GDS, LEF, extracted netlists, Liberty at both corners and the Verilog models), runs the calibration, places and routes the block, runs the sign-off, then prints `signoff/pending` |
| `make test` | installs the `sipitch` package and pytest into `build/venv` and runs the tests |

`.ci/run` installs the Debian packages it needs, runs `make test`, builds the views, runs the calibration at both corners, characterises the cells and writes their Verilog models, places and routes the block (`make block`), and runs the sign-off. It exits non-zero when a test, the calibration, the characterisation or the block fails, or when the sign-off verdict is FAIL or ERROR.

Some tests simulate with the kit's models and extract the kit's inv_1 in Magic, so `make test` needs the tools below and `$PDK_ROOT` as well.

## Tools

The project needs these tools on the PATH and the sky130A kit under `$PDK_ROOT`:

- `signoff`, the project's sign-off command. `signoff run signoff/sipitch.toml` judges the library and its last line is the verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- Magic (layout, GDS and LEF), xschem (schematics and their netlists), Netgen and KLayout (used by `signoff`), and ngspice.
- OpenROAD-flow-scripts under `$FLOW_HOME`, with the `openroad` and `yosys` it runs, for the routed block.
- Python 3.10 or later with `venv`.

## Cells

| Cell | Function | Status |
|---|---|---|
| sip_maj3i_1 | CO_N = !((A&B) \| (A&CI) \| (B&CI)), mirror carry | sized by logical effort, drawn in seven sites, characterised at tt_025C_1v80 and ss_100C_1v60 |
| sip_maj3i_2 | as sip_maj3i_1, twice the drive | sized by logical effort, drawn in twelve sites, characterised at tt_025C_1v80 and ss_100C_1v60 |
| sip_sumi_1 | S_N = !(((A\|B\|CI)&CO_N) \| (A&B&CI)), mirror sum | sized by logical effort, drawn in nine sites, characterised at tt_025C_1v80 and ss_100C_1v60 |
| sip_prio_1 | GRANT = REQ&!KILL_IN, KILL_OUT_N = !(REQ\|KILL_IN) | sized by logical effort, drawn in seven sites, characterised at tt_025C_1v80 and ss_100C_1v60 |
| sip_priob_1 | GRANT = REQ&KILL_IN_N, KILL_OUT = REQ\|!KILL_IN_N | sized by logical effort, drawn in eight sites, characterised at tt_025C_1v80 and ss_100C_1v60 |
| sip_cbuf_2 | Y = !A, inverting carry repeater | drawn in three sites (the width of inv_2), characterised at tt_025C_1v80 and ss_100C_1v60 |
| sip_cbuf_4 | Y = !A, twice the drive of sip_cbuf_2 | drawn in five sites (the width of inv_4), characterised at tt_025C_1v80 and ss_100C_1v60 |
| sip_inc_1 | S = A^CI, CO_N = !(A&CI), NAND2 (the carry), a second NAND2 for the sum, OAI21 and inverter | sized by logical effort, drawn in twelve sites, characterised at tt_025C_1v80 and ss_100C_1v60 |
| sip_incb_1 | S = A^!CI_N, CO = A&!CI_N, inverter, NOR2 (the carry), a second NOR2 for the sum and AOI21 | sized by logical effort, drawn in twelve sites, characterised at tt_025C_1v80 and ss_100C_1v60 |

Every cell of the plan's first set is drawn. The datapaths are not built yet, and each has a row in `signoff/pending`.

## Routed block

`block/` holds an OpenROAD-flow-scripts design on the sky130hd platform whose hand-written top (`block/sip_block.v`) chains the drawn row cells. `make block` places and routes it in `build/block/flow` and copies the final database and GDS to `build/block/6_final.odb` and `build/block/6_final.gds`, which the sign-off judges in its `routed` check. The flow's own `make lvs` is not used. `doc/block.rst` describes the block and its figures.

## Where the results are

| What | Where |
|---|---|
| cell sources (schematic, symbol, layout) | `cells/NAME/` |
| committed abstracts | `lef/` |
| committed Liberty, one file a corner (`sipitch characterise`, from the netlists of `signoff extract`) | `lib/` |
| Verilog models with delays from the typical Liberty (`sipitch verilog`) | `cells/NAME/NAME.v` |
| cell sizes, areas, delays, energy and leakage beside the kit's equivalents, and the adder bit beside fa_1 | `doc/cells.rst`; `make datasheet` prints the figures |
| the kit's inv_1 against the published figures, and Cg, Rn and Rp at each corner | `doc/calibration.rst`; `make calibrate` prints both tables and writes `build/calibration.json` |
| the routed block: cells, core area, wire length and slack | `doc/block.rst`; the flow's reports in `build/block/flow/reports/` |
| input capacitance, logical effort and parasitic delay of each cell, from the calibration and the extracted netlists | `make effort` (`sipitch effort`) |
| 31-stage rings of sip_maj3i_1 and of maj3_1 with inv_1 at both corners, beside the logical-effort prediction | `make ring` (`sipitch ring`, benches in `benches/`), outside CI; the figures are in `doc/cells.rst` |
| 16-bit carry chains of the incrementer pair and of ha_1 at both corners, beside the prediction | `make carry` (`sipitch carry`, benches in `benches/`), outside CI; the figures are in `doc/cells.rst` |
| S of sip_inc_1 and sip_incb_1 with the carry output at its load in the incrementer and at its max_capacitance, against the committed Liberty | the sign-off's benches `inc_side_load` and `incb_side_load` (`sipitch side-load`) and their rows in `signoff/sipitch.toml` |
| the design review and what covers each finding | `doc/design_review.rst` |
| CI stage times | `doc/ci.rst` |
| the datapath rules for the tiler | `doc/datapath.rst` |
| sign-off report of the last run | `build/signoff/sipitch/report.json` |
| what is not met or not built yet | `signoff/pending` |

The comparison with synthesised sky130_fd_sc_hd datapaths (`make compare`) and the exhaustive 8-bit adder proof (`make proof`) are planned to run outside CI. Neither is built yet.

`make chain` runs the project's own check of the chain rule and of the pin sites (every signal pin keeps an mcon site on a met1 track outside the band) on every drawn cell. `make test` runs both on the committed cells.
