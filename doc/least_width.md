# Least nfet width

The specification allows nfets from 0.36 um and pfets from 0.42 um, but the sizing loop's least width is 0.42 um for both devices, as the plan sets it. `signoff` simulates with the kit's combined models, and their sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt bins at L = 0.15 um start at 0.42 um. On a 0.36 um nfet_01v8, ngspice stops with "could not find a valid modelname". This was seen with plain ngspice on the combined library at tt, and with `signoff sim --schematic` on re_oai21_1_wmin at tt. The kit's older ngspice models (the ngspice library under $PDK_ROOT/sky130A/libs.tech, section tt) do hold a 0.36 um bin.

The missing bin is a limit of the schematic only. Magic names a standard-cell nfet narrower than 0.42 um sky130_fd_pr__special_nfet_01v8, the device that the kit's own cells use at 0.36 um, and the combined models bin that device from 0.36 um. Every `signoff` check that simulates a cell reads the extracted netlist, and `signoff sim` on the extracted re_oai21_1_wmin ran at tt where the same bench with `--schematic` stopped on the missing bin (both at commit 30c99e0, with a one-state probe deck under build/ whose Y read 33 nV for A1 = B1 = 1 and A2 = 0). Since the sizing loop will score extracted netlists as well, the 0.42 um floor can be lowered once the loop is built and shown to simulate nothing else.

Until then a small bench of our own stands in. It runs in CI on re_oai21_1_wmin from the width sweep, whose nfets are all 0.36 um, and simulates its extracted netlist with the older models. The row open:tool:least-nfet-width in signoff/pending records the limit. Like every row, it stands in the way of a release for as long as the specification's range of nfet widths is not met.

## Bench

`make least-width` builds re_oai21_1_wmin if it is not built yet, extracts it with `signoff extract signoff/widths.toml` and hands the netlist to bench/least_width.py. The bench reads the cell's function from the width sweep's cells.toml and walks every input combination in one transient. The inputs count up in binary in the order of the subcircuit's ports, with the first port as the most significant bit. Y is measured at the end of each state and compared with the rail that the function gives.

| Item | Value |
|---|---|
| Models | the kit's older ngspice library, section tt |
| Supplies | VPWR and VPB at 1.8 V, VGND and VNB at 0 V |
| Temperature | 25 °C |
| Input state | held 2 ns, 20 ps edges |
| Load on Y | 5 fF |
| Measurement | v(Y), 0.1 ns before the state ends |
| Pass | every state above 0.9 VDD (1.62 V) for a 1 and below 0.1 VDD (0.18 V) for a 0 |

ngspice runs in batch mode with one thread, in a run folder of its own (build/least-width/run) that holds the deck and the log. Note that ngspice can report an error, such as a missing model bin or a failed measurement, and still exit with 0. The bench therefore fails on any line that reports an error, as well as on a non-zero exit, a crash and any level that is missing, printed twice or unreadable. It also fails when the netlist, the cells file or the model library is missing, and when the netlist has no such subcircuit or has a port that is neither an input of the function, the output nor a supply. The bench picks no worst value. Each state is judged on its own.

`make test` runs the bench's own tests on behavioural stand-ins for re_oai21_1_wmin. For example, a stand-in whose Y sits at VDD/2 must fail in all eight states, and one whose high level is 0.89 VDD must fail in exactly the five states where Y is 1, while 0.91 VDD passes. The low level is tested the same way at 0.11 and 0.09 VDD. A fake ngspice prints garbled, missing and repeated levels, an error with exit 0, and crashes, and each of these must fail. A one-inverter netlist with a 0.36 um nfet_01v8 must fail on the combined library.

## Result

`make least-width` at commit 6b8fdca printed these levels for re_oai21_1_wmin (Y = !((A1 | A2) & B1)) and passed.

| A1 | A2 | B1 | Y expected | Y (V) |
|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 1.8000 |
| 0 | 0 | 1 | 1 | 1.7996 |
| 0 | 1 | 0 | 1 | 1.8000 |
| 0 | 1 | 1 | 0 | 0.0000 |
| 1 | 0 | 0 | 1 | 1.8000 |
| 1 | 0 | 1 | 0 | 0.0001 |
| 1 | 1 | 0 | 1 | 1.8000 |
| 1 | 1 | 1 | 0 | 0.0000 |

With the width variant already built, as it is after the widths step in CI, the target took 30 s in that run and 40 s in a second one at commit a1c248e, which printed the same levels, on an 8-core machine. ngspice took 28 s and 37 s of that, nearly all of it to load the older models. The run at 6b8fdca before the 30 s one, which also wrote the variants' sources and built re_oai21_1_wmin, took 34 s.

## Extracted nfets

Magic's sky130A extraction names an nfet in a standard cell sky130_fd_pr__special_nfet_01v8 when it is narrower than 0.42 um, and the combined models at tt do bin that device from 0.36 um at L = 0.15 um. The three nfets of re_oai21_1_wmin are extracted that way, while the 0.65 um nfets of re_oai21_1 stay nfet_01v8 (both extracted with `signoff extract` at commit 6b8fdca). We ran `make least-width LEAST_WIDTH_MODELS='$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice'` at commit 6b8fdca, and the bench passed on the combined models too in 7.5 s of ngspice time. Every level was within 0.1 mV of the older models' levels, and the largest difference was 0.09 mV in state 0 0 1 (1.79950 V against 1.79959 V in the run at a1c248e). So the missing bin was seen on the schematic's device name, and not on this extraction. No `signoff` simulation of the extracted width variants has been run.
