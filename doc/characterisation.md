# Characterisation

`make liberty` writes build/lib/restick__tt_025C_1v80.lib and build/lib/restick__ss_n40C_1v60.lib. Each cell is characterised at each corner of the limits file by one job, `bench/liberty.py cell`, in its own run folder under build/liberty/CORNER/CELL/, and `bench/liberty.py library` gathers the jobs' records (build/liberty/CORNER/CELL.json) into the corner's Liberty. The jobs simulate the netlist that `signoff extract` writes for the cell (build/extract/CELL.spice), which is the netlist that signoff's models checks simulate again. The device models are the kit's combined models, written as the lines of the corner's section of sky130.lib.spice with their includes made absolute, as signoff writes them, because ngspice reads the same section through `.lib` about 9 s slower. Any [spice] options of signoff/restick.toml are copied into every deck, and every ngspice run has one thread, so `make -j` spreads the twenty jobs over the cores.

The copies of lib/ are committed and a [[rebuilt]] pair holds them to the built files within signoff's 1%. The routed block reads the tt file, and `restick verilog CELL --liberty build/lib/restick__tt_025C_1v80.lib` writes each cell's Verilog model with a specify block whose delays are the tt tables' cell_rise and cell_fall at an input transition of 0.0531329 ns and the first load at or above 0.005 pF, named in a comment above the block.

## Header

The header follows the kit's: ns, V, mA, pF, nW and kohm, delay thresholds at 50% and slew thresholds at 20% and 80% of the swing on both edges, a slew derate of 1.0, an operating_conditions group of the corner, and the corner's process, voltage and temperature as the nominal ones. Energies are in pJ (V·mA·ns). The driver is a straight ramp from rail to rail over the input transition divided by 0.6, so its 20% to 80% time is the table's index, which is signoff's default waveform, and the library sets no driver waveform.

## Runs

The arcs and side states come from the cell's peer bench (bench/peer_CELL.sp), whose `*@ pair` lines list every input at every side state that moves the output. Each pair gives two copies, one for each input edge. A copy has its own input source, its own supply source on VPWR and VPB, and its own load. Copies whose output rises and copies whose output falls run in separate decks, because the pull-up is slower than the pull-down and each deck's step follows its own fastest output.

| Measure | What it is |
|---|---|
| NAME_tp | input at vdd/2 to output at vdd/2 |
| NAME_tr | output from 20% to 80% of vdd, or from 80% to 20% |
| NAME_start | the output before the edge |
| NAME_settled | the time when the output comes within 1% of vdd of the rail it moves to |
| NAME_q | charge through the copy's supply from the edge to NAME_settled (negative when drawn) |
| NAME_qin | charge through the copy's input source from the edge to the end of the run |

One deck runs every table point of a round in turn, each as one `tran` with the loads and ramps changed by `alter`. Each point's step is its group's smallest output slew over 8, between 0.2 ps and 50 ps, and its run ends after the ramp plus a settle, 3.5 output slews past the half-swing crossing of its slowest copy. A coarse pilot over the kit's grid gives the first slews and settles, and each later point takes them from the simulated corners of its grid cell. A point that fails a measure, which happens when an output has not come within 1% of its rail before the run ends, runs again with twice the settle, and a job fails after four runs of a point. A short run, used only to check interpolation, ends two slews past the crossing and gives no energy.

## Tables

The input transitions are the kit's seven (0.01 to 1.5 ns). The loads are the kit peer's own index at that corner, from its cell_rise tables in the kit's Liberty, up to the peer's max_capacitance, which is also the output's max_capacitance here.

| Table | Entry at one point |
|---|---|
| cell_rise, cell_fall | the slowest side state's delay of the input to the output's edge |
| rise_transition, fall_transition | the greatest output slew over the side states |
| rise_power, fall_power | the energy of the transition whose delay is in cell_rise or cell_fall |

An input's timing sense is negative_unate or positive_unate when every input edge moves the output one way. re_mux2i_1's S moves Y down at A0 = 0, A1 = 1 and up at A0 = 1, A1 = 0, so its arc is non_unate and each table takes both input edges' copies. No arc has a `when`.

The energy of one transition is the charge drawn from the supply from the edge until the output is within 1% of vdd of its rail, times vdd, less the leakage current of the input state reached over that time, and on a rising output less the load's charge over that time at vdd, C·vdd·(0.99·vdd − NAME_start), which is C·vdd² within 1%. The supply goes on giving charge long after the output has settled, as an inner node of a stack drifts, so the end of the count has to be fixed. In the hand-written deck of `make liberty-check` (re_oai21_1 with A1 rising at tt, 0.0531 ns and 1.17 fF), run on this machine before commit d8d115d with its count taken to 1.9 ns, the count rose from 1.09 fJ when Y was within 1% of ground (0.15 ns after the edge) to 1.35 fJ at 1.9 ns, while the held copy's leakage was 7.7 pA, which over 1.9 ns is 0.03 aJ. Leakage is solved at DC for every input state, 2 to 32 states a cell, each copy on its own supply, and given as leakage_power with its `when`, and cell_leakage_power is the mean over the states. An input's rise_capacitance and fall_capacitance are the charge that its driver gave over a rising or a falling edge, over vdd, the greatest over the input's side states, and capacitance is their mean. The charge is counted to the end of the run, when the outputs have settled, so it is nearly the same at every table point, and the first point gives it.

## Added points

A timer reads a table by linear interpolation in both indexes, and the kit's seven by seven grid misses ngspice by several percent between points. In the .ci/run on a clean clone of commit d8d115d, the first round of re_oai21_1's job at tt found A2 to Y fall 7.0% off at 1.075 ns and 0.5 fF, and the first rounds at ss found misses of 3.6% to 4.8% in every cell. Each job's record (build/liberty/CORNER/CELL.json) keeps each round's worst miss. The job adds index values until no check point misses by more than 2% of ngspice's value, or by more than 1 ps where 2% is less. The runs themselves scatter by about half of that. In runs of the characteriser on this machine before commit d8d115d, re_aoi21_1's delays of about 74 ps at tt moved by up to 0.42 ps when one of its decks was run again with a quarter of the step, and with a floor of 0.5 ps the jobs of re_aoi21_1, re_aoi211_1 and re_aoi21_2 at tt still missed after five rounds, each by about 0.5 ps at delays of −12 to 21 ps near the slowest input transition and the least load, where the output falls before the input is halfway. signoff's arcs check allows 5% or 2 ps. Only the delay and slew tables are checked, and the power tables share their grid.

In the first round the job runs in full every midpoint of every interval of each index at every value of the other, and the centre of every cell. Where a midpoint misses, its value joins the index, and a centre that misses adds both of its midpoints. Every new point of the grid has then been run already. In later rounds the grid's edge midpoints that have not been run get short runs, and each cell's centre is taken to miss by the mean error at its two slew-edge midpoints plus the mean error at its two load-edge midpoints, which is exact where a table is quadratic in each index. The points that join the grid are then run in full. The job stops after the first round with no miss, and fails after five rounds that each had one.

Side states that give no table entry at any point of the kit's grid are left out of the later rounds, and the job's record lists the copies it kept. A side state that becomes the slowest only between the kit's points would be missed there, and signoff's arcs check, which runs every side state at its points, is the check on that.

## Checks

tests/bench/liberty_test.py checks the arithmetic on made-up measures: the slowest side state and the greatest slew with unequal values in both orders, the energy of the slowest transition, the load's charge taken off a rising output and not a falling one (a copy with its output edge swapped gets the other figure), the leakage of the state reached, a settle time missing or before the edge, the pin charge in both orders and a driver that takes charge back, the three senses and the non-unate select, a miss just past 2% that adds a point and one just under that adds none, a centre miss, the 1 ps floor, and missing, garbled or non-finite figures, points and leakage states, which fail the job rather than give a zero. A planted fault (tests/faults/liberty_fastest_side_state.patch) takes the fastest side state, and these tests must catch it.

`make liberty-check` simulates one point again. bench/hand/oai21_a1_rise_liberty.sp, written by hand, runs re_oai21_1 with A1 rising at A2 = 0 and B1 = 1, at tt, with a 53.1329 ps input transition and a 1.16639 fF load (the kit's second load index for o21ai_1), on the netlist that `signoff extract` wrote, with a 0.25 ps step. bench/liberty_check.py takes the delay from the raw waveforms, integrates the supply current by the trapezoid rule until Y is within 1% of vdd of ground, and requires the tt Liberty's A1 cell_fall and fall_power at that index point to lie within 2% of them.

## Results

In the .ci/run on a clean clone of commit 5dbcfea on two cores, every job converged within four rounds, and the built Liberty files were byte for byte the committed ones.

| Cell | Copies | Kept tt / ss | Grid at tt | Grid at ss | Job time tt / ss |
|---|---|---|---|---|---|
| re_oai21_1 | 10 | 6 / 7 | 12 x 16 | 11 x 13 | 57 / 54 s |
| re_aoi221_1 | 42 | 12 / 12 | 13 x 19 | 11 x 13 | 352 / 349 s |
| re_aoi211_1 | 16 | 8 / 8 | 13 x 19 | 11 x 13 | 131 / 96 s |
| re_mux2i_1 | 12 | 12 / 12 | 12 x 17 | 13 x 15 | 196 / 231 s |
| re_aoi21_1 | 10 | 6 / 6 | 13 x 19 | 11 x 13 | 69 / 35 s |
| re_aoi22_1 | 24 | 12 / 10 | 13 x 17 | 11 x 13 | 190 / 124 s |
| re_oai22_1 | 24 | 12 / 16 | 11 x 13 | 11 x 13 | 125 / 178 s |
| re_inv_1 | 2 | 2 / 2 | 15 x 20 | 11 x 13 | 18 / 11 s |
| re_aoi21_2 | 10 | 6 / 6 | 14 x 22 | 11 x 13 | 155 / 86 s |
| re_oai21_2 | 10 | 6 / 7 | 12 x 18 | 11 x 13 | 125 / 107 s |

The grids are slews by loads. The jobs took 2689 s together and the liberty step 1372 s, which is over the architecture's 10 min and stays in signoff/pending. In the same run signoff's liberty check passed 118 items and its arcs check 426. The arcs item furthest off in ps was re_aoi22_1's A1 to Y rise at ss, 53.13 ps and 22.21 fF, where the table gives 923.1 ps against 930.1 ps for the slowest side state in ngspice (0.75% fast). The one furthest off in share was re_aoi21_2's B1 to Y fall at tt, 1.075 ns and 0.88 fF, 2.703 ps against 2.353 ps (0.35 ps), within the 1 ps floor of the tables and the 2 ps of the check. `make liberty-check` gave 52.4661 ps against the hand deck's 52.4698 ps (−0.01%) and 1.0878 fJ against 1.0885 fJ (−0.06%). The routed block was placed and routed on the tt file, and the flow reported a slack of 3.395 ns on its 10 ns virtual clock after global routing.
