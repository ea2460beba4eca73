# Layout time

A cell's layout time is almost all z3. A build solves one order problem for each form of the cell, one or more order problems, and then routing problems over site counts and shapes until one routes, plus up to three tighter shapes at that count. `make bench-layout` builds every cell of the library three times with a release binary, pinned to one core, and writes the median, the spread and the CPU time to build/reports/layout-time.md. It is a benchmark and gates nothing. The machine is shared, so wall times can vary by tens of percent between runs, and z3's rlimit count, which does not vary, is the better measure of a single problem.

## Where the time went

We took re_aoi221_1 at commit d1911cc apart by solving each problem file of its build alone in one Python process with z3 4.15.4.0.

- Every solve started a Python process that imported z3, about 0.2 s each, and a build of re_aoi221_1 started fourteen of them.
- Its 24 forms were each scored with three objectives, about 2 s in all, only to show that none beat the form as written.
- Nine of its ten routing problems were unsat, six at six sites and three tighter shapes at seven, each 2.4 to 3.8 million steps (0.6 to 1.0 s).
- In the routing that succeeded (route0_7_2), the hard constraints alone took 3.7 million steps and the whole solve with li1 minimised 9.9 million, so minimising li1 took the other 63%. With every soft constraint but the 78 squares' dropped, the solve still took 10.1 million steps: the minimisation is a core-guided MaxSAT over the squares, and no engine or option of z3 that we tried (maxres, pd-maxres, rc2, maxres-bin, wmax, hill climbing off, core rotation) took fewer steps.
- Most of the hard problem was the pins. Every pin had a tab literal of its own on every pairing of a track crossing and a square near it, 468 tabs for six pins at seven sites, with 8928 of the problem's 19460 clash clauses. Without the tabs the unsat problems took 1.0 to 1.1 million steps instead of 2.4 to 2.6 million.

## What changed

| Change | Effect on the problems |
|---|---|
| One z3 runner process a build (`smt::Runner`) | z3 is imported once a build |
| One tab for each crossing and square, serving whichever pin its square carries | re_aoi221_1's routing at seven sites has 78 tabs in place of 468 and 3380 clash clauses in place of 19460, and its unsat problems take 1.0 to 2.4 million steps |
| Each other form is asked only whether it beats the written form's score | the 24 forms of re_aoi221_1 take 0.6 s in place of 2.0 s |
| A routing problem that differs from an unsat one only in its nets' names is not solved | two of re_aoi211_1's eleven routing problems |
| Each licon of a one-column stack is its own soft constraint | re_mux2i_1's routing at eight sites takes 10.8 million steps, against 40.5 million with the stack counted by at-least terms |

The table's figures come from problem files that restick wrote while this work was under way, between commits 5de9270 and d2f0876, each solved alone as above.

Licon stacks added a second objective ahead of li1 area. It made the successful routings cheaper, not dearer: with the tabs still one a pin, re_aoi221_1's route0_7_2 fell from 9.9 to 7.3 million steps and re_mux2i_1's route0_8_3 from 22.1 to 8.6 million, likely because full stacks leave z3 less li1 to place.

Three ideas did not help and were dropped. Distances as 7-bit vectors in place of integers made route0_7_2 of re_aoi221_1, as d1911cc wrote it, about three times slower. A parent literal for each pair of neighbouring squares, in place of the per-net distance clauses, gave the same layouts, but in one build each on one core, on the working tree of commit d2f0876, re_aoi221_1 took 10.9 s in place of 8.3 s and re_mux2i_1 20.1 s in place of 6.9 s. A first check without the pins is barely cheaper once the tabs are shared (0.6 to 1.9 million steps against 0.8 to 2.4 million on re_mux2i_1's unsat problems), which does not pay for a second check. Note also that z3's pd-maxres engine returned re_mux2i_1's routing one licon short of the best, so the runner keeps z3's default engine.

## Results

Before is commit d1911cc, timed by a shell loop with `taskset -c 7`, three runs a cell, because d1911cc has no `make bench-layout` and its restick does not print the count of routing problems. After is `make bench-layout BENCH_CORE=7` on a clean clone of commit 0684af1, run right after the loop on the same quiet machine. Times are the median wall time of three runs, in seconds.

| Cell | Sites | Before (d1911cc) | After (0684af1) | Routing problems solved after |
|---|---|---|---|---|
| re_oai21_1 | 4 | 2.10 | 1.00 | 2 |
| re_aoi221_1 | 7 | 13.61 | 5.80 | 10 |
| re_aoi211_1 | 6 | 11.13 | 3.77 | 9 |
| re_mux2i_1 | 8 | 13.24 | 6.26 | 14 |

The goal is under 5 s for every cell. re_oai21_1 and re_aoi211_1 meet it, and re_aoi221_1 and re_mux2i_1 do not, which signoff/pending lists. What is left is mostly unsat routing problems at site counts below the one that routes: re_mux2i_1 solves thirteen of them, 0.14 to 0.36 s each, before its eight-site shape routes in 1.8 s.
