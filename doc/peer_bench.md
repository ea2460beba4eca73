# Peer benches

Every built cell is simulated beside its sky130_fd_sc_hd peer in one ngspice deck, bench/peer_CELL.sp, which `restick peer-bench CELL` writes from cells/cells.toml, the cell's CDL and the kit's SPICE netlist (for the peer's port order). signoff runs each deck as the bench peer_CELL at tt and ss, at 5 and 20 fF and at 50 and 200 ps, on the netlists that `signoff extract` writes for both cells, and bench/peer.py turns the deck's measures into the figures that the rows CELL_delay and CELL_energy read. The committed decks are compared with fresh ones by signoff's rebuilt check.

## Stimulus

The deck walks every input at every side state that lets it move the output, which restick finds from the function's truth table. re_oai21_1 has five such pairs (A1 and A2 one each, B1 three), re_aoi221_1 has 21 and re_mux2i_1 has six, two of them on S, whose output moves up on one and down on the other.

For each pair and each input edge there is one copy of the cell and one of the peer, so an aoi221 deck holds 84 instances. Each copy has its own supply source on VPWR and VPB, its own load of cload, and its side inputs tied to a rail. The switching input of the rising copies follows one ramp and that of the falling copies another, each a straight ramp from rail to rail over tin / 0.6 starting at 1 ns, so its 20% to 80% time is tin. Every copy therefore starts at the operating point of the level before its edge, as if it had waited there for a long time. This matters for re_aoi221_1. In a `signoff sim` at tt, 5 fF and 50 ps of an earlier, uncommitted form of the deck, in which one copy saw both edges 3 ns apart, an inner node of the pull-up was still partly charged when C1 fell, and C1 falling at its slowest side state read 314.5 ps against 321.3 ps from rest.

| Measure | What it is |
|---|---|
| dutK_EDGE_tp, peerK_EDGE_tp | input at vdd/2 to output at vdd/2 |
| dutK_EDGE_q, peerK_EDGE_q | integral of the supply's current from 1 ns to 4 ns (negative when drawn) |
| dutK_EDGE_i, peerK_EDGE_i | the supply's mean current from 0.5 ns to 1 ns, before the edge |
| vdd_volts, cload_farads | the run's supply and load |

K is the pair and EDGE the input edge, rise or fall (dut3_rise_tp, for example). The `*@` lines at the top of the deck list the window and, for each pair, its input, the output edge on each input edge and the side state. bench/peer.py reads those lines from the committed deck, because signoff drops comments from its copy.

## Figures

An arc is an input, its edge and the output's edge. For each arc, the cell's delay is its slowest side state and the peer's is the peer's own slowest, which need not be the same state. delay_ratio is the largest ratio over all arcs.

The energy of one output transition is the charge drawn over the 3 ns window times vdd, less the leakage of the level that the edge reaches over the same window, less cload·vdd² when the output rises. The leakage of that level is the current before the edge of the other copy of the same pair, which starts there. energy_ratio is the cell's mean over every transition of every arc and side state, over the peer's.

Beside the two ratios the post script prints the worst arc's two delays, both mean energies, and for every arc both delays in ps and both mean energies in fJ. The deck's own measures are printed too, so every figure can be traced to its raw numbers in the run's log.

A floating inner node still drifts after 3 ns. In the waveforms of that earlier deck at tt, 20 fF and 200 ps, re_aoi221_1's supply current 2.5 ns after A1 rose was still 65 nA and falling slowly, against 6 pA at rest, so a current sampled late in a window would have been no leakage. The window's charge keeps that tail, for the cell and the peer alike. The leakage proper, read from the copies at rest, was 1.6 to 13 pA over every deck, corner and point of the signoff run of .ci/run at commit 380b977, which is at most 0.07 aJ over a window against mean energies of 4 to 10 fJ per transition, so it moves no printed ratio.

## Checks of the bench

tests/bench/peer_test.py checks the arithmetic on made-up measures: each energy term by hand, the load's charge taken off the rising output only, the leakage of the level reached and not the one left, the mean over transitions rather than over arcs, the slowest side state and the largest arc in both orders, a ratio just past 1, a delay that is not positive, missing and garbled figures, and side states crossed or left out. It also runs the committed oai21 and mux2i decks in ngspice with behavioural stand-ins whose delay (R·C·ln 2 from the input's midpoint) and energy (an inner capacitor's C·V² on a rising output) are known, and checks that a side input tied wrong in the deck changes delay_ratio.

`make peer-check` simulates one arc a second time. bench/hand/oai21_a1_fall.sp, written by hand, runs re_oai21_1 and its peer with A1 falling at A2 = 0 and B1 = 1, at tt, 5 fF and 50 ps, on the netlists of a `signoff sim` run of peer_re_oai21_1 at that point, with a 0.5 ps step. bench/hand_check.py takes the delay from the raw waveforms by interpolation and integrates the supply current by the trapezoid rule, outside ngspice's measures, and requires the bench's delay and energy of that arc to lie within 2% for both cells. The load's C·V² (16.2 fJ) is more than the whole energy of that transition (13.8 fJ for re_oai21_1 in `make peer-check` of the .ci/run at commit 380b977), so a missed or doubled term, a factor of 2 or a swapped edge fails. The leakage term is far too small to show at 2%, and its tests are those of peer_test.py.

When re_oai21_1's B1 pfet was set to the peer's 0.70 um in a copy of commit 380b977, `signoff sim --schematic` at tt, 5 fF and 50 ps gave a delay_ratio and an energy_ratio of exactly 1, as the two schematics are then the same circuit. With the 1.00 um then committed it gave 1.020 and 1.058. Since the geometry core drew each device at its own width, B1's pfet is 0.70 um in cells/re_oai21_1.cdl.
