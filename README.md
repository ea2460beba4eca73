# restick

restick lays out static CMOS complex gates for sky130A by the Euler-path method and ships them as a small library, also called restick, that abuts sky130_fd_sc_hd. A cell starts as a hand-written CDL schematic in cells/. restick reads the function back from its pull-up and pull-down graphs, finds one gate order common to both rows, routes the cell on poly and li1, and writes Magic, GDS and LEF views. The order and the routing are posed in SMT-LIB2 and solved by z3 through python/restick_smt.py.

Only a run of `signoff` that ends in SIGNOFF PASS is signed off. Everything that is not met yet is a row in signoff/pending, with its reason.

## Cells

| Cell | Function | Kit peer | Width (sites) | Diffusion licons |
|---|---|---|---|---|
| re_oai21_1 | Y = !((A1 + A2)·B1) | sky130_fd_sc_hd__o21ai_1 | 4 (peer 4) | 10 (peer 11) |
| re_aoi221_1 | Y = !(A1·A2 + B1·B2 + C1) | sky130_fd_sc_hd__a221oi_1 | 7 (peer 7) | 20 (peer 16) |
| re_aoi211_1 | Y = !(A1·A2 + B1 + C1) | sky130_fd_sc_hd__a211oi_1 | 6 (peer 6) | 12 (peer 12) |
| re_mux2i_1 | Y = !(S ? A1 : A0), with its select inverter | sky130_fd_sc_hd__mux2i_1 | 8 (peer 8) | 18 (peer 25) |
| re_aoi21_1 | Y = !(A1·A2 + B1) | sky130_fd_sc_hd__a21oi_1 | 5 (peer 4) | 12 (peer 11) |
| re_aoi22_1 | Y = !(A1·A2 + B1·B2) | sky130_fd_sc_hd__a22oi_1 | 6 (peer 6) | 13 (peer 13) |
| re_oai22_1 | Y = !((A1 + A2)·(B1 + B2)) | sky130_fd_sc_hd__o22ai_1 | 6 (peer 5) | 14 (peer 13) |
| re_inv_1 | Y = !A | sky130_fd_sc_hd__inv_1 | 3 (peer 3) | 6 (peer 10) |
| re_aoi21_2 | Y = !(A1·A2 + B1), two fingers on every input | sky130_fd_sc_hd__a21oi_2 | 7 (peer 7) | 18 (peer 21) |
| re_oai21_2 | Y = !((A1 + A2)·B1), two fingers on every input | sky130_fd_sc_hd__o21ai_2 | 8 (peer 7) | 17 (peer 21) |

The widths are those of the layouts that `make library` builds from the committed sources, as built by the .ci/run on a clean clone of commit 85533a6, and for re_aoi221_1 and re_mux2i_1 of commit 406fc24, and the peers' widths are their SIZE in the kit's LEF. re_aoi221_1 and re_mux2i_1 are in the peer's stack order, which the sizing loop chose for speed, with one and two breaks, and fit their peers' sites because a pad may jog into a split slot, so that Y's li1 crosses its slot at the contact pitch (doc/sizing.md and doc/layout.md). re_aoi21_1, re_oai22_1 and re_oai21_2 are one site wider with no break, because no shape at the peer's count routed Y across the channel beside an outer pad (doc/layout.md, section Cells wider than their peers). The x2 cells are folded: each input has two fingers in each row, fingers side by side share one polysilicon pad on a strap, and re_aoi21_2 takes the kit's gate order A2 A1 A1 A2 B1 B1. Each slot between two gates is as narrow as what it holds allows (0.36 um with no diffusion contact, 0.42 um with one, 0.475 um at a width step), and re_oai21_1 reaches the kit's four sites as o21ai_1 does: its B1 pfet is 0.70 um like the peer's, and B1's polysilicon pad rises over that pfet at the cell's end so that Y crosses the channel beside it. doc/layout.md describes the placement. Every pin is on li1 and covers a crossing of the sky130hd li1 tracks with a whole mcon, and the supplies are VPWR, VGND, VPB and VNB as in the kit. As in the kit's LEF, each input pin gives the gate area on its net (ANTENNAGATEAREA) and Y the diffusion area on its net (ANTENNADIFFAREA), measured on the drawn layout, so that the router's antenna check and repair count them. `make antenna` holds them against the schematic's W·L and the diffusion on each net in the GDS.

Every diffusion contact holds as many licons as its strip allows where the routing leaves its li1 free, two in a 0.65 um nfet strip and three in a 1.00 um pfet strip, as the kit's cells do. The licon counts are those of `make licons` in the .ci/run on a clean clone of commit 85533a6 (of commit 406fc24 for re_aoi221_1 and re_mux2i_1), which counts the licons over diffusion in each cell's GDS and in the peer's GDS from the kit, and holds ours against the build's own count. The build names every contact that gives up licons and the net that took each row. re_aoi21_2 gives up 9 licons of its full stacks, re_oai21_2 8, re_mux2i_1 and re_aoi211_1 6 each, and the other cells 0 to 4. re_inv_1 has 6 licons against inv_1's 10 with none given up, because the tightening step keeps tight ends at three sites, and a tight end holds one contact row in the nfet strip and two in the pfet strip.

A sized cell's layout solves its stored problem alone and takes 1.0 to 5.3 s on one core in `make bench-layout` at commit adaf003, and 0.7 to 12.0 s at commit b90a2b9 on a slower machine, where re_mux2i_1 and re_aoi221_1 take 12.0 and 10.0 s (signoff/pending). The full search took 1.0 to 6.3 s at commit 0684af1 and 2.1 to 13.6 s at commit d1911cc. The note Layout time in doc/ gives each cell's figure and where the time goes.

## Commands

On a fresh machine, from the repository root:

| What | Command |
|---|---|
| Build the library (cells, Liberty, views, routed block) | `make library` |
| Characterise every cell at tt and ss into build/lib/ (one job a cell and corner) | `make -j liberty` |
| One point of the tt Liberty again, in a deck written by hand | `make liberty-check` |
| Run the tests | `make test` |
| Compare each .mag with its GDS (after `make library`) | `make check-views` |
| Sign off what was built | `signoff run signoff/restick.toml` |
| Lay out the width sweep (after `make test` or `make library`) | `make -k widths` |
| One arc of peer_re_oai21_1 again, in a deck written by hand (after `make library`) | `make peer-check` |
| The peer bench report of the last whole signoff run | `make peer-report` |
| Count each cell's diffusion licons in its GDS, against the build's count and the kit peer's (after `make library`) | `make licons` |
| Check each committed LEF pin's antenna areas against the schematic and the built GDS | `make antenna` |
| Simulate re_oai21_1_wmin's 0.36 um nfets in every input state, at tt and ss | `make -j least-width` |
| Drawn checks of the width sweep | `signoff run signoff/widths.toml --only drc,abutment,lvs,lef` |
| Build case_oai222, whose strip must break, and its drawn checks | `make breaks`, then `signoff run signoff/breaks.toml --only drc,abutment,lvs,lef` |
| List every form of a cell with its breaks and output regions | `build/target/debug/restick forms CELL` |
| Write every form of a cell as a netlist of its own, with DIR/forms.toml, for the sizing loop | `build/target/debug/restick screen CELL --out DIR` |
| Size a cell: choose its form and widths against its kit peer, and rewrite its CDL, its sized and form tables in cells/cells.toml and reports/sizing/CELL.md | `make size CELL=re_aoi221_1` |
| One evaluation of a sized cell by the loop's code, against the peer bench on the built layout (within 2%) | `make check-sizing CELL=re_oai21_1 CORNER=tt`, or `make check-sizing-all` at tt |
| Time the Euler engine and brute force on every cell and case | `make bench-engine` |
| Time each cell's layout on one core, three runs a cell | `make bench-layout` (`BENCH_CORE=6`, `BENCH_RUNS=5` to change) |

`make library` builds one cell with `build/target/debug/restick build CELL` and writes build/gds/CELL.gds, build/lef/CELL.lef and build/CELL/ (the SMT-LIB2 problems, the solver's models, the .mag view, a text picture of the routing and summary.toml). A build lays out at most four gate orders, and the kit peer's gate order from cells/peer_orders.toml as a fifth, no wider than the best of the four, where the form is the peer's stack order, each at up to two site counts past its least, or up to the count that `--ceiling N` gives. It exits with code 3 when no order was laid out because every order tried was unsat at every site count tried, and with code 1 on any other failure. `--any-form` lays out a netlist that is not in its best form, and a `sized` table for the cell in cells.toml fixes its gate order and site count. Both are for the sizing loop, and doc/engine.md describes them. `make views` copies the built LEF, Liberty, Verilog and peer bench decks into lef/, lib/, verilog/ and bench/, and the peers' gate orders of `make peer-orders` into cells/peer_orders.toml, which are committed and compared with fresh builds by signoff's rebuilt check. `.ci/run` does all of the above with the time of each step and prints signoff/pending last.

## Tools the project needs

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (DRC, abutment, LVS, extraction, LEF, originality, routed block, models, specification rows) |
| Rust 1.95 with cargo | restick, using the gds21 and lef21 crates (3.0.0-pre.2, the version that the registry serves for both) |
| Python 3 with venv | the z3 runner; `make` installs z3-solver 4.15.4.0 into build/venv |
| OpenROAD flow scripts ($FLOW_HOME) | the routed block on the sky130hd platform |
| sky130A ($PDK_ROOT) | the kit's rules, models and cells |

## Euler engine

restick reads the function back from every stage of a cell, tries every order of every series stack, and lays out a netlist only if it is already in its best form: the fewest breaks, then the fewest diffusion regions on the output, then the fewest slots split by a break. Otherwise it prints the devices as they should be written, unless the sizing loop has asked for that form. A brute-force enumerator of every order and flip checks the engine's three counts in `make test` on every committed cell and on the graphs of tests/cases, whose least break counts are worked out in their files. doc/engine.md describes the engine and gives its benchmark.

## z3 runner

Every order and routing problem is an SMT-LIB2 file that python/restick_smt.py solves with z3. A build starts one runner process and sends it the problems in turn, one request a line on standard input, so z3 is imported once a build. A request reads `RLIMIT PROBLEM MODEL`, for example `20000000 build/re_oai21_1/order0.smt2 build/re_oai21_1/order0.model`. Each problem gets a fresh z3 context with fixed seeds and its own rlimit: 20M steps for an order and 400M for a routing. The runner answers every request with one line on standard output, `STATUS PROBLEM` or `STATUS PROBLEM: REASON`, and writes the model of a sat problem to MODEL as `name value` lines. At the end of its input it exits with the code of its first failure, or 0 when every problem was sat.

| Status | Exit code | Meaning |
|---|---|---|
| sat | 0 | the model is written |
| unsat | 1 | the problem has no solution |
| unknown | 2 | z3 gave up before the rlimit ran out |
| input | 3 | the problem cannot be read or the model cannot be written, or the request line is garbled, which is named as `stdin:LINE` |
| rlimit | 4 | the rlimit ran out |

An unsat routing is normal in a build, because restick then tries the next shape. restick fails the build when the runner's exit code does not match its answers, and a runner that dies or answers out of turn fails its problem and every later one. The paths in a request cannot hold spaces, so the build folder must not either.

## Peer benches

Each cell is held against its sky130_fd_sc_hd peer by the bench peer_CELL, a deck that `restick peer-bench` writes and that signoff runs at tt and ss, at 5 and 20 fF and 50 and 200 ps, on the extracted netlists of both cells. It times every input, both edges, at every side state that moves the output, and integrates each copy's own supply current. bench/peer.py gives delay_ratio, the largest over all arcs of the cell's slowest side state against the peer's, and energy_ratio, the mean energy per output transition less leakage and the load's C·V², against the peer's. `make peer-check` simulates re_oai21_1's A1 falling again in a deck written by hand and requires the bench's figures within 2%. doc/peer_bench.md gives the method and reports/peer.md the figures of the last CI run.

## Characterisation

`make liberty` writes lib/restick__tt_025C_1v80.lib and lib/restick__ss_n40C_1v60.lib from ngspice runs of the netlists that `signoff extract` writes, with the kit's combined models, one job for each cell and corner. The tables are over the kit's seven input transitions and the kit peer's own loads, with points added until linear interpolation between them misses ngspice by no more than 2% (or 1 ps). Each delay is the slowest side state's, with no `when`, and re_mux2i_1's S is non_unate. Energies leave out leakage and, on a rising output, the load's C·V², and leakage is given for every input state. The Verilog models' specify blocks take their delays from the tt tables, and the routed block is timed with the tt file. signoff's liberty and arcs checks read both files and simulate them again. doc/characterisation.md describes the runs, the tables and the checks.

## Sizing loop

`make size CELL=NAME` chooses a cell's form and widths. It screens a fixed list of forms at the peer's widths (the engine's best, the one in the peer's stack order, and for each arc that misses the best one with that input next to Y), then narrows each variable of a feasible form toward its least width. A point is accepted only if every arc meets the delay row at every bench point and both corners, it routes within the start's site count, and its energy per transition is lower. Every candidate is laid out, extracted with `signoff extract` and simulated with the committed peer bench in its own folder under build/size/NAME/. The result is committed as the cell's CDL, a `sized` table in cells/cells.toml that fixes the gate order, strips and site count that `restick build` then draws, and reports/sizing/NAME.md. doc/sizing.md describes the loop, and `make check-sizing` holds the committed design's figures to the peer bench's within 2% in CI.

## Width sweep

The sizing loop will ask for widths that no committed cell uses, so every cell is also drawn at two other sets of widths. `restick variants` writes, from the cell's own CDL, NAME_wmin with every nfet at 0.36 um and every pfet at 0.42 um, and NAME_wmix with no two devices of a strip at one width, so that neighbours differ in any order. Each variant's subcircuit and top cell carry the variant's name. The variants are built under build/widths/ and get only the drawn checks (drc, abutment, lvs, lef) of signoff/widths.toml. They are no part of the library. A variant that restick cannot draw yet leaves no layout, and its rows in signoff/pending give the reason.

The specification allows nfets from 0.36 um and pfets from 0.42 um, and these are the least widths of the width sweep and of the sizing loop. The kit's combined models, which `signoff` simulates with, bin sky130_fd_pr__nfet_01v8 from 0.42 um and sky130_fd_pr__special_nfet_01v8 from 0.36 to 0.42 um at L = 0.15 um. The kit's own netlist names its narrow standard-cell nfets special_nfet_01v8, and Magic extracts them so. Our schematics follow the kit: restick reads and writes an nfet narrower than 0.42 um as special_nfet_01v8, and it refuses a special_nfet_01v8 at 0.42 um or wider, or an nfet_01v8 below 0.42 um, with the file and line. `make least-width` walks every input state of re_oai21_1_wmin, whose nfets are all 0.36 um, with the combined models at tt and ss, once from its schematic and once from its extraction, and simulates the extraction a second time with the kit's older ngspice models at tt. The note Least nfet width in doc/ gives the bench and its levels.

## CI time

.ci/run prints the time of every step. The table holds the steps of a run on a clean clone of commit bb59c3e with an empty HOME, pinned to two cores (taskset -c 0,1) while a second .ci/run of the same commit ran on the machine's other six cores, beside the rows of the architecture's budget for two cores and the run at commit 5dbcfea, which had the machine to itself. The run at bb59c3e passed in 2858 s.

| Budget row | Budget | bb59c3e | 5dbcfea | Steps of .ci/run |
|---|---|---|---|---|
| Installs and cargo build | 6 min | 14 s | 14 s | install (the cargo build falls in the next row) |
| cargo test, brute force and the benches' tests | 3 min | 250 s | 248 s | test, with the cargo build |
| Layout of every cell and its width variants, and the variants' drawn checks | 5 and 2 min | 94 s and 206 s | 98 s and 165 s | cells (with the peer benches and case_oai222), widths |
| Kit peers extracted, sizing check at tt for every sized cell | 7 min | 314 s | 355 s | check-sizing |
| Energy-delay-area check | 1.5 min | not built | not built | |
| Characterisation | 10 min | 1198 s and 8 s | 1372 s and 12 s | liberty, liberty-check |
| Routed block | 4 min | 96 s | 108 s | library (the Verilog models and the routed block) |
| signoff run, faults included | 14 min | 577 s | 586 s | signoff |
| Other steps | none | 101 s | 97 s | views, licons, peer-check, peer-report, least-width, breaks |
| Total | 52.5 min | 2858 s | 3055 s | |

Three rows are over their budget at bb59c3e: characterisation by 606 s, the test step by 70 s, and the width step by 86 s against the row for the variants' drawn checks. The width step also lays out the variants, and each variant in the peer's stack order now tries a fifth order. The sizing check came under its row when bench/size.py began to write the models' section as signoff does, because ngspice reads the same section through `.lib` about 9 s slower in every session. The whole run is under the total by 292 s.

## Open items

signoff/pending lists every item that is not met or not built yet, and .ci/run prints it last. The specification's area rows compare the bounding box of every drawn layer of a cell with the peer's bounding box measured the same way, so the nwell overhang and the rails count on both sides. In the .ci/run on a clean clone of commit 406fc24, re_oai21_1, re_aoi221_1, re_aoi211_1, re_mux2i_1, re_aoi22_1, re_inv_1 and re_aoi21_2 met their rows at their peers' areas, while re_aoi21_1 (8.576 against 7.104 um2), re_oai22_1 (10.048 against 8.576 um2) and re_oai21_2 (12.992 against 11.52 um2) are one site wider with no break. Those rows are stretch rows and gate nothing.

## Layout

The cells use the sky130_fd_sc_hd template: 2.72 um rows on the 0.46 um unithd site, 0.48 um met1 rails over li1, and nwell, implant and hvtp edges at the kit's heights. Gates run vertically, each slot between two of them as narrow as its content allows: 0.36 um with no diffusion contact, 0.42 um with one, 0.475 um where the devices beside it differ in width. Every device has its own width on the 0.005 um grid. Polysilicon pads sit in one row in the channel, on their gate lines or, at the cell's ends, jogged outward or raised over a narrowed pfet. doc/layout.md describes the placement, the routing grid and the rules they keep.
