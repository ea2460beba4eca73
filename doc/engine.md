# Euler engine

restick lays a cell out as two diffusion strips crossed by vertical gates, so it needs one gate order that both strips can follow. Each strip is a multigraph whose nodes are source/drain nets and whose edges are transistors labelled by their gates. A strip with no break is an Euler path of its graph, and a common gate order for both paths lets every input run as one poly line through both rows. This is the method of CMOS Circuit Design Processes, section 5-6, and of Lesson 3, slides 51 to 54.

## Read-back

Before any ordering, restick reads the function back from the netlist. Devices joined through their channels (the rails apart) form a stage, and every stage must drive exactly one of the cell's output and its internal signals. Each stage's pull-down and pull-up are reduced by series-parallel merging: parallel edges become an OR of their labels, and an inner node of degree two merges its two edges into an AND. Internal signals are then replaced by the functions that cells.toml gives them, and the result is compared with the declared function by truth table. The pull-up is judged by its function, so a pull-up that is correct but not the structural dual of the pull-down is accepted. A network that does not reduce, such as a bridge, is refused with the nodes that were left.

A cell of more than one stage declares its internal signals in cells.toml:

```toml
[case_mux2i_dual]
function = "!(S & A1 | !S & A0)"
internal = { S_N = "!S" }
```

Every device of one polarity lands in one strip, whatever its stage, so the select inverter of a mux shares the strips with the data stage.

## Forms

A series stack can be written in any order without changing the function, but the order changes the inner nets, and with them the Euler paths. Reordering parallel branches leaves the graph as it is. restick therefore takes the series-parallel tree of every network, tries every order of every series group (keeping inner net names by position), and solves the order problem on each form. The forms are ranked by the fewest breaks, then the fewest diffusion regions on the output node (Lesson 3, slides 83 to 88), then the fewest slots split by a break, which is what makes one form's cell wider than another's while every strip has one width.

Because netgen does not swap series devices, restick lays out only a netlist that is already in its best form, unless the sizing loop asks for another (see Sizing loop below). For any other it stops and prints the devices as they should be written. A build scores the form as written and then asks of every other form only whether some order of it scores better, a question z3 answers without minimising. Only where one does are all forms scored, so that the refusal can print the best. For example, re_aoi221_1 with its pull-up in the kit's order (VPWR, A1 ∥ A2, B1 ∥ B2, C1, Y) needs one break, and without the sizing loop's form table restick prints the pull-up with C1 between the two pairs, which needs none. `restick forms CELL` lists every form with its counts.

A cell with more than 720 forms is refused rather than cut short. Six devices in one stack give exactly 720.

## Order problem

The order problem has one column for each pair of an nfet and a pfet on the same gate, so a gate may own several columns (S in the mux, both fingers of a folded input). Each device has a column and a flip, and each neighbour pair in a strip has a break flag that is set exactly when the two devices share no net. z3 minimises the breaks, then the output regions, then the split slots. Two more counts only break ties. Fingers of one input that stand side by side share one pad on a poly strap (see the note Cell layout), so z3 then takes the most neighbour pairs on one gate, and last the least span, summed over every net but the supplies, from the net's leftmost region to its rightmost in either strip. re_aoi21_2 shows why both are needed. A2 A1 B1 B1 A1 A2 sets one pair of fingers side by side and leaves B1's pad beside the only slot where Y can cross the channel, and A2 A2 A1 B1 B1 A1 sets two but puts one A1 stack's inner node at both ends of the nfet strip (span 12). A2 A1 A1 A2 B1 B1, the kit's own order, sets two at span 9, and it routes at 7 sites where neither of the others routed at 7 to 9 in `restick build` at the peer's widths on the working tree of commit cdebafe (`order::tests::folded_fingers_go_side_by_side_and_inner_nodes_stay_short`). The checker confirms every order apart from the search: each device once in its row, neighbours sharing a net unless a break stands between them, the same gate in both rows at each column, and the counts as claimed.

An output region is a diffusion region that carries the output. A region touches at most two devices, so a strip needs at least half of the output's device ends in it, rounded up. `order::tests::series_device_on_the_output_cuts_its_regions` shows the effect that Lesson 3 shows on slides 86 and 87. For Y = !((A + B + C + D + E)·F·G), the five parallel nfets on the output give 3 nfet and 2 pfet regions, while F on the output gives 1 and 2. The count falls from 5 to 3.

## Sizing loop

The sizing loop (bench/size.py) lays out many candidate netlists at new widths, and a cell that it sizes must later be rebuilt as the loop scored it. `restick build` therefore runs one capped search for every cell: at most four gate orders, taken in the engine's rank order, and for each order the site counts from its least up to a ceiling. The ceiling is the least count plus two, or the absolute count that `--ceiling N` gives, which the loop sets to the start design's width. An order whose least count is above the ceiling is not routed at all. Of the orders that route, the build keeps the one with the fewest breaks, then output regions, then sites, licons short of full stacks and li1 squares. summary.toml gives the width in sites (`sites`) beside the gate order (`gates`).

Once the loop has picked a point, it writes the cell's problem into cells.toml. Where the chosen form is not the engine's best, a second table names it. re_mux2i_1 has both:

```toml
[re_mux2i_1.sized]
gates = ["S", "S_N", "A0", "A1", "S"]
nfet_strip = "S_N S VGND S_N nb A0 Y A1 na S VGND"
pfet_strip = "S_N S VPWR S_N pa | pb A0 Y A1 pa | pb S VPWR"
sites = 10

[re_mux2i_1.form]
pull_down = "A1 & S | A0 & S_N"
pull_up = "S_N & A1 | S & A0"
arc = "a0_fall_yrise"
report = "reports/sizing/re_mux2i_1.md"
```

A build of a cell with this table solves one order problem with every column's gate fixed to `gates` and both strips fixed to `nfet_strip` and `pfet_strip`, checks it, and routes it at exactly `sites` sites, with the usual pitch vectors and tightening at that count. No other order or count is tried, and `--ceiling` is refused. A strip lists nets and gates left to right with `|` at a break, as summary.toml prints it, so it fixes every device's flip and every break. Gates alone would not: where an order needs a break, z3 can return another order of the same score for the same gates, as `layout::tests::a_sized_problem_gives_the_searched_order_again` shows for re_aoi211_1 with C1 next to Y, where three of four orders came back with the break in another slot before the strips were stored. A `gates` list that does not name each of the cell's gates once for each of its columns is refused, and so are a strip that does not read back as those gates and unknown keys.

The form table is needed only where the form as written is not the best, which the loop may choose because an arc is faster in it (the peer's stack order in re_mux2i_1, for example). Such a form is laid out when `pull_down` and `pull_up` equal the read-back of the netlist as written (the strings that summary.toml prints), `arc` names the arc, and the file `report` (relative to the working folder) holds the line `Arc that needs this form: ARC`. Anything short of that is refused with the reason. `restick variants` copies the form table to each width variant of the cell, whose netlist is the same form at other widths. While it screens forms, the loop builds with `--any-form`, which lays out the form as written whatever its rank and says so with both forms' counts.

`restick screen CELL --out DIR` scores every form as `restick forms` does and writes each as a netlist of its own, DIR/formK.cdl, where K is the form's index and form 0 is the netlist as written. Devices whose nets stay as written keep their drain and source as written. DIR/forms.toml has one `[[form]]` table for each form, best first:

| Key | Value |
|---|---|
| index | K, the form's index |
| file | the netlist's file name in DIR |
| breaks, output_regions, split_slots | the form's score |
| gates | the gate order of the form's best order |
| pull_down, pull_up | the read-back of DIR/formK.cdl, as `restick build` prints it |
| written | true for form 0 |
| best | true for every form with the best score |

`restick build` exits with one of three codes, so that the loop can tell a point that does not fit from a broken run:

| Code | Meaning |
|---|---|
| 0 | the cell is laid out |
| 3 | no order was laid out, because every order tried was unsat at every site count tried or needs more sites than the ceiling (or the sized problem does not route); stderr lists each order's gates and site counts |
| 1 | any other failure, such as an unknown answer or an exhausted rlimit from the runner, a file error or a refused netlist |

## Brute force

For rows of up to six devices, src/brute.rs tries every order and every flip of each row, 6! × 2^6 = 46080 a row, and keeps the best breaks and output regions for each gate sequence. Rows meet only through their gate sequence, so pairing the two lists sequence by sequence gives the least over every pair of orders. A row of seven devices is refused. Brute force is the reference in the tests and is never used to lay out a cell.

## Cases

tests/cases holds graphs with known least breaks, in restick's own cells format. Each CDL works out its figures in its header or names the reference they come from, and tests/cases/minima.toml states them. For every case and every committed cell, `cargo test` runs form choice, checks the engine's breaks, output regions and split slots against brute force on the form as written and on the best form, and checks both break counts against the stated ones. Brute force counts the split slots itself, from the break positions of both rows, and keeps the fewest over every pair of orders.

Where minima.toml also states split_slots, every form is compared with brute force, not only the written and the best one, and the form that the engine ranks best must be the first that brute force ranks best. case_slide54, whose written form is the best, case_a_bc_d, whose best form comes third, and case_two_inverters are those cases. Each row of case_two_inverters needs one break, and the two can share a slot, so every one of its six forms reaches 1 split slot. With `(minimize splits)` deleted from the order problem in a copy of commit 1d42010, `cargo test` failed on form 1 of case_two_inverters, where z3 returned 2 split slots. A debug build takes too long to run brute force on every form of the six-device cases, so only cases with a stated split-slot figure get the full comparison.

A case that fails stays in and is listed in signoff/pending as open:case:NAME.

| Case | Function | Least breaks as written | Over every form | Source |
|---|---|---|---|---|
| case_f_5_6 | F = !(A·B + C·D + E) | 0 | 0 | CMOS Circuit Design Processes, section 5-6 |
| case_slide54 | Y = !(a·b + c + d) | 0 | 0 | Lesson 3, slide 54 |
| case_a_bc_d | Y = !(A·(B + C)·D) | 1 | 0 | worked in the file |
| case_mux2i_dual | Y = !(S ? A1 : A0), dual pull-up | 0 | 0 | worked in the file |
| case_mux2i_kit | the same with the kit's pull-up | 2 | 0 | worked in the file |
| case_four_odd | Y = !((A + B + C)·(D + E)·F), four odd nodes | 1 | 0 | worked in the file |
| case_aoi21_2 | Y = !(A1·A2 + B1), two fingers a device | 0 | 0 | worked in the file |
| case_oai222 | Y = !((A1 + A2)·(B1 + B2)·(C1 + C2)) | 1 | 1 | worked in the file |
| case_two_inverters | Y = !(!A·!B·C), three stages, 1 split slot | 2 | 2 | worked in the file |
| case_aoi221_c1_folded | Y = !(A1·A2 + B1·B2 + C1), C1 folded next to Y | 1 | 0 | worked in the file |
| case_bridge | a bridge in the pull-down | refused | refused | CMOS Circuit Design Processes, section 5-6, note 2 |

case_oai222 needs a break in every form, so it is also built and taken through the drawn checks of signoff/breaks.toml.

## Cells

| Cell | Forms | Breaks | Output regions | Gate order of the layout |
|---|---|---|---|---|
| re_oai21_1 | 4 | 0 | 2 | B1 A2 A1 |
| re_aoi221_1 | 24 | 1 | 3 | A2 A1 B1 B2 C1 |
| re_aoi211_1 | 12 | 0 | 3 | A1 A2 B1 C1 |
| re_mux2i_1 | 16 | 2 | 2 | S S A1 A0 S_N |
| re_aoi21_1 | 4 | 0 | 2 | A2 A1 B1 |
| re_aoi22_1 | 8 | 0 | 2 | A2 A1 B1 B2 |
| re_oai22_1 | 8 | 0 | 2 | B1 B2 A2 A1 |
| re_inv_1 | 1 | 0 | 2 | A |
| re_aoi21_2 | 8 | 0 | 3 | A2 A1 A1 A2 B1 B1 |
| re_oai21_2 | 8 | 0 | 3 | A1 A2 A2 A1 B1 B1 |
| case_oai222 | 48 | 1 | 3 | A2 A1 B1 B2 C2 C1 |

The library cells' figures are those of their stored problems (cells.toml's sized tables, written by `make size` at commit 470290b for re_oai21_1 and re_aoi211_1, at commits e3b57e9 and 53d3f1d for re_aoi221_1 and re_mux2i_1, and on the folding code of commit cdebafe for the other six), as `make library` builds them at commit adaf003, for the six in the .ci/run at commit 85533a6, and for re_aoi221_1 and re_mux2i_1 in their sizing runs, and case_oai222's are those of `make library breaks` at commit 591acd6. Every build writes them to build/NAME/summary.toml. re_oai21_1, re_aoi211_1 and the six remaining cells are in their best form, with no break. The x2 cells have two fingers on every input, so their rows hold six devices each, and their fingers of A1 and B1 (of A2 and B1 in re_oai21_2) stand side by side and share one pad. re_aoi221_1 and re_mux2i_1 are in the peer's stack order, which the sizing loop chose for speed, with one and two breaks (doc/sizing.md). re_mux2i_1 has two stages, and its forms are the orders of the series pairs of its second stage; the select inverter has none. case_oai222 is a test case, not a library cell, and its drawn break is shown in doc/layout.md.

## Benchmark

`make bench-engine` runs form choice on every cell and case with a release build and prints the time of the engine (every form's order problem, solved by one z3 runner process) and of brute force on the same forms. It is a benchmark and gates nothing.

The figures below come from `make bench-engine` at commit 1d42010, pinned to one core with `taskset -c 6`. Every line of that run also reported brute force with the same breaks, output regions and split slots as the engine on every form.

| Cell or case | Forms | Engine (s) | Brute force (s) |
|---|---|---|---|
| re_oai21_1 | 4 | 0.340 | 0.000 |
| re_aoi221_1 | 24 | 3.125 | 0.079 |
| re_aoi211_1 | 12 | 0.668 | 0.003 |
| re_mux2i_1 | 16 | 2.070 | 0.035 |
| case_f_5_6 | 24 | 2.219 | 0.076 |
| case_slide54 | 12 | 0.550 | 0.006 |
| case_a_bc_d | 12 | 0.590 | 0.003 |
| case_mux2i_dual | 8 | 0.949 | 0.052 |
| case_mux2i_kit | 16 | 2.483 | 0.034 |
| case_four_odd | 72 | 11.671 | 3.278 |
| case_aoi21_2 | 4 | 0.468 | 0.126 |
| case_oai222 | 48 | 16.636 | 2.581 |
| case_two_inverters | 6 | 0.946 | 0.016 |
| case_aoi221_c1_folded | 24 | 5.749 | 1.415 |

The engine's time is nearly all z3. The runner imports z3 once (0.16 s when `import z3` was timed alone in build/venv at commit 9783a9e), and the totals above come to 0.05 to 0.35 s a form. Brute force keeps every set of break positions of each row so that it can count split slots, which made it about twice as slow as at commit c5a6481, and it still takes under 3.5 s on the largest case in a release build. The order problem is therefore where form choice can be made faster, not the enumeration of forms.
