# Sizing loop

`make size CELL=NAME` chooses a cell's form and device widths. The goal is the least energy per output transition at a delay no worse than the kit peer's, which is the specification's delay row: a ratio of at most 1.0 on every arc, at every bench point (5 and 20 fF, 50 and 200 ps) and at both corners (tt and ss). The loop only narrows devices, because every kit peer already uses 0.65 um nfets and 1.00 um pfets, which fill our strips. It starts from the peer's widths and can trade form against width where the form in the engine's first rank is slow.

## How a candidate is scored

Each candidate (a form and a width for every device) is one evaluation in its own folder, build/size/NAME/pNNN/:

1. bench/size.py writes the CDL, with each nfet below 0.42 um named sky130_fd_pr__special_nfet_01v8 as the kit's netlist does.
2. `restick build` lays it out through the capped search (at most four gate orders in rank order, site counts from the least up to a ceiling). The candidate may be in a form that is not the engine's best, so the loop passes `--any-form`.
3. `signoff extract` extracts it through a configuration written into the folder, so the netlist is the one that sign-off simulates.
4. One ngspice session per corner, with one thread each, runs the cell's half of its peer bench deck (bench/peer_NAME.sp) at all four bench points. The deck is the committed one, the models are the kit's combined models at the corner's section, and the points are set by `alterparam` between runs.
5. bench/peer.py's own functions turn the measures into every arc's delay at its slowest side state, the energy per output transition and the leakage. The peer's half of the deck runs once per corner on the peer's own `signoff extract` netlist at the start of the run, and its figures are kept in build/size/NAME/peer/.

An evaluation that cannot be read fails the run. A missing or garbled measure, an ngspice error line or a non-zero exit, a crash of restick, or an unknown answer or exhausted rlimit from z3 all stop the loop with the folder named. The only layout outcome that rejects a point and lets the loop go on is restick's exit code 3, which means that every order tried was proved unsat at every site count up to the ceiling.

## Form screen

A fixed list of forms is evaluated once at the peer's widths:

- the engine's best forms by breaks, output regions and split slots (two at most);
- the form whose stacks follow the peer's order, read from the kit's netlist (each device's distance in devices from Y, walked over the nets of its own polarity and never through a rail, against the peer's device on the same gate);
- for each arc that misses at the start of a form above, the best-ranked form that puts that arc's input next to Y in both networks.

No more than six forms are screened. The forms whose worst ratio is at most 1.05 are sized, best first and two at most, or the best two where none is within 1.05. A sized form whose start misses the delay row is reported as infeasible and is not searched, because the loop can only narrow from the start.

## Width search

Devices in the same position of a symmetric stack share one variable. Within each polarity, two devices share where some exchange of inputs, with a renaming of inner nets, maps that network onto itself and one device onto the other. The parallel nfets of re_oai21_1 share one variable, for example, while the two pfets of its series stack do not.

For each variable the search first tries its least width (0.36 um for an nfet, 0.42 um for a pfet) with the others held. If that point is rejected, the variable is bisected on the 0.005 um grid between the least width and its current width, so the bisection always lies between a rejected and an accepted point. The pass over all variables is repeated once. A point is accepted only if it routes within the start's site count, meets the delay row everywhere, and has less energy than the point it replaces, where the energy is the mean energy per output transition over both corners and all four bench points. A narrow point that needs more sites, or that draws more energy through longer li1, is never taken for being narrow.

Across the sized forms the design with the least energy wins, and ties go to fewer sites and then fewer output regions. Where no form screened meets the row at the peer's widths, the form with the least worst ratio is kept at the peer's widths and the report says so. A point met again in the second pass is listed again in the report under the same folder and is not simulated again.

## Results

re_oai21_1 and re_aoi211_1 were sized by `make size` at commit 470290b, side by side on one machine, from the forms and widths they had before. re_aoi221_1 was sized again at commit e3b57e9 once pads could jog into split slots (doc/layout.md), and re_mux2i_1 at commit 53d3f1d, whose pads jogged 0.13 um carry their li1 on over their anchor squares. re_aoi221_1's report names the commit with uncommitted changes to its sources, which were re_mux2i_1's sized table from an earlier run at e3b57e9 that chose the same design. Ratios are against the kit peer, worst over all arcs and the four bench points.

| Cell | Form chosen | Sites (peer) | Worst ratio tt / ss, peer's widths, engine's best form | Worst ratio tt / ss, chosen design | Energy ratio tt / ss, chosen design | Evaluations, minutes |
|---|---|---|---|---|---|---|
| re_oai21_1 | engine's best, B1 A2 A1, widths kept | 4 (4) | 0.9979 / 0.9976 | 0.9979 / 0.9976 | 0.963 / 0.961 | 40, 4.5 |
| re_aoi211_1 | engine's best, A1 A2 B1 C1, A1 and A2 pfets at 0.995 um | 6 (6) | 0.9990 / 0.9999 | 0.9993 / 0.9998 | 0.983 / 0.982 | 76, 25.7 |
| re_aoi221_1 | peer's stack order, A2 A1 B1 B2 C1, one break, peer's widths | 7 (7) | 1.1634 / 1.1184 | 0.9931 / 0.9878 | 0.874 / 0.858 | 50, 35.7 |
| re_mux2i_1 | peer's stack order, S S A1 A0 S_N, two breaks, peer's widths | 8 (8) | 1.1863 / 1.1924 | 1.0180 / 1.0175 | 0.992 / 0.990 | 5, 4.4 |

The width search found little to take. In re_oai21_1 an nfet variable at 0.36, 0.505 or 0.575 um makes a width step that the cell's four sites cannot hold, from 0.61 to 0.645 um the delay row fails, and each A pfet narrowed alone needs a fifth site at every width tried. re_aoi211_1 starts at 0.9999 at ss, so almost every narrowing fails the row. Putting C1 next to Y is what brings re_aoi221_1 under the row, and with pads beside its split slot the break no longer costs a site. Every narrowing the search tried in it failed the row, drew more energy or did not route within 7 sites, so it keeps the peer's widths. No form of re_mux2i_1 meets the row at the peer's widths, so the least infeasible form is kept and its delay row stays in signoff/pending. Its chosen form came from 10 sites to 8, and its worst ratio from 1.0628 / 1.0732 to 1.0180 / 1.0175 and its energy ratio from 1.079 / 1.089 to 0.992 / 0.990 (make size at commits 470290b and 53d3f1d). What is left lies on pa, the inner node of the S_N and A1 pfets, which the two breaks split into two regions joined by li1 (the node table in the report). The architecture allows the loop to tie neighbouring devices to one width where a step does not pay for itself, which the search does not do yet.

The six remaining cells were sized by `make size` on the folding code of commit cdebafe, all six side by side (their reports name the parent commit f14e6fe with uncommitted changes, which were that code). re_aoi21_2 was sized again at commit 79a0bce, whose loop gives each pair of finger stacks one variable, and came to the same design in fewer evaluations. Its row gives that run.

| Cell | Form chosen | Sites (peer) | Worst ratio tt / ss, peer's widths, engine's best form | Worst ratio tt / ss, chosen design | Energy ratio tt / ss, chosen design | Evaluations, minutes |
|---|---|---|---|---|---|---|
| re_inv_1 | A, pfet at 0.995 um | 3 (3) | 0.9970 / 0.9973 | 0.9994 / 0.9976 | 0.933 / 0.935 | 29, 11.2 |
| re_aoi21_1 | engine's best, A2 A1 B1, peer's widths | 5 (4) | 1.0056 / 1.0059 | 1.0056 / 1.0059 | 1.015 / 1.012 | 3, 3.4 |
| re_aoi22_1 | engine's best, A2 A1 B1 B2, every device narrowed by 0.005 to 0.025 um | 6 (6) | 0.9888 / 0.9817 | 0.9993 / 0.9945 | 0.840 / 0.813 | 63, 43.6 |
| re_oai22_1 | engine's best, B1 B2 A2 A1, peer's widths | 6 (5) | 1.0214 / 1.0216 | 1.0214 / 1.0216 | 1.041 / 1.042 | 4, 6.4 |
| re_aoi21_2 | engine's best, A2 A1 A1 A2 B1 B1, B1 pfets at 0.995 um | 7 (7) | 0.9976 / 0.9977 | 0.9987 / 0.9977 | 0.973 / 0.973 | 74, 31.5 |
| re_oai21_2 | engine's best, A1 A2 A2 A1 B1 B1, peer's widths | 8 (7) | 1.0128 / 1.0142 | 1.0128 / 1.0142 | 1.010 / 1.015 | 2, 3.6 |

Each cell that keeps its peer's site count meets the delay row. re_aoi21_1, re_oai22_1 and re_oai21_2 are a site wider than their peers (doc/layout.md, section Cells wider than their peers, gives what is known of why), miss the row by 0.6 to 2.2% at the peer's widths, and stay in signoff/pending. In the first run, re_aoi21_2's two A1 nfets (MN0 and MN2, each heading a stack with its own inner node) were searched as separate variables, and it took 102 evaluations. The symmetry test compared sorted lists of frozensets, which order by inclusion only, so the renaming of na into nb was missed. With drain and source as a sorted pair the fingers share one variable (`test_fingers_with_their_own_inner_nodes_share_a_variable`), and the second run took 74.

## What is committed

The loop writes three files, which are then committed:

| File | Contents |
|---|---|
| cells/NAME.cdl | the chosen form with the loop's widths, the comment lines kept |
| cells/cells.toml, table NAME.sized | the gate order, both strips as drawn and the site count of the chosen point |
| cells/cells.toml, table NAME.form | only for a form that is not the engine's best: its read-back pull-down and pull-up, the arc that needs it and the report |
| reports/sizing/NAME.md | the forms screened, the start and end designs, the figures at each corner and point beside the peer's, the wiring capacitance and diffusion of each node beside the peer's, and every evaluated point with its verdict and reason |

`restick build` then solves exactly the stored problem, one order at one site count, so the library draws the layout that the loop scored. A form that is not the engine's best is laid out only when the form table names it and the report holds the line `Arc that needs this form: ARC`. doc/engine.md gives both tables.

The node table in the report is written by bench/nets.py from the two extracted netlists. We pair an inner net with the peer's when both carry the same diffusion terminals, counted by polarity and gate (an input keeps its name, any other gate is internal), and no other net on either side carries that set. In re_mux2i_1, for example, na sits between the A1 and S nfets, and so does the peer's a_193_47. A net without a partner is listed with a dash, and Y is always the first row. The same table can be printed by hand with `python3 bench/nets.py OURS.spice PEER.spice --inputs A0,A1,S`.

`make check-sizing CELL=NAME CORNER=tt` runs one evaluation of the committed design through the loop's code and compares every arc's delay and energy, the cell's and the peer's, with the figures that bench/peer.py prints for `signoff sim` of the peer bench on the built layout. They must agree within 2%. CI runs it at tt for every sized cell.
