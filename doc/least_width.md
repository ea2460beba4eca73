# Least nfet width

The specification lets nfets go down to 0.36 um and pfets to 0.42 um, and those are the least widths of the width sweep and, once it is built, of the sizing loop. The kit's combined models, which `signoff` simulates with, hold two nfet devices at L = 0.15 um. sky130_fd_pr__nfet_01v8 is binned from 0.42 um up, and sky130_fd_pr__special_nfet_01v8 from 0.36 to 0.42 um. The kit's own netlist of sky130_fd_sc_hd names its narrow standard-cell nfets special_nfet_01v8 (209 devices, 207 of them at 0.36 um and two at 0.39 um), and Magic's sky130A extraction names an nfet narrower than 0.42 um in a standard cell the same way.

We write our schematics as the kit does. An nfet narrower than 0.42 um is written sky130_fd_pr__special_nfet_01v8 and any other nfet sky130_fd_pr__nfet_01v8. restick's netlist reader takes either name for the same nfet, and `restick variants` writes the name that goes with each new width. A CDL that names a special_nfet_01v8 at 0.42 um or wider, or an nfet_01v8 below 0.42 um, is refused with the file and line, because ngspice stops on either with "could not find a valid modelname". So the schematic of a cell at any width simulates with the sign-off's own models, and `signoff` matches each device of the schematic to the one that Magic extracts.

For example, the width sweep writes re_oai21_1_wmin from re_oai21_1 with every nfet at 0.36 um:

```
MN0 na A1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MN1 na A2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MN2 Y B1 na VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
```

## Bench

`make -j least-width` runs five simulations of re_oai21_1_wmin, each with one ngspice thread in its own run folder under build/least-width/. The corners are those of signoff/restick.limits.toml, and the model section is the corner's process.

| Run | Netlist | Models | Corner |
|---|---|---|---|
| least-width-schematic-tt | the schematic, build/widths/cells/re_oai21_1_wmin.cdl | combined | tt, 1.80 V, 25 °C |
| least-width-schematic-ss | the schematic | combined | ss, 1.60 V, −40 °C |
| least-width-extracted-tt | `signoff extract signoff/widths.toml re_oai21_1_wmin` | combined | tt |
| least-width-extracted-ss | the extraction | combined | ss |
| least-width-older-tt | the extraction | the kit's older ngspice library, a second simulation | tt |

bench/least_width.py reads the cell's function from the width sweep's cells.toml and walks every input combination in one transient. The inputs count up in binary in the order of the subcircuit's ports, with the first port as the most significant bit. Y is measured at the end of each state and compared with the rail that the function gives. The combined models define each device as a subcircuit, so the bench calls a schematic's M cards as X cards in a copy of the netlist (schematic.spice in the run folder). Sizes stay in um, because the combined models set `.option scale=1.0u`.

| Item | Value |
|---|---|
| Supplies | VPWR and VPB at the corner's vdd, VGND and VNB at 0 V |
| Input state | held 2 ns, 20 ps edges |
| Load on Y | 5 fF |
| Measurement | v(Y), 0.1 ns before the state ends |
| Pass | every state above 0.9 vdd for a 1 and below 0.1 vdd for a 0 |

Note that ngspice can report an error, such as a missing model bin or a failed measurement, and still exit with 0. The bench therefore fails on any line that reports an error, as well as on a non-zero exit, a crash and any level that is missing, printed twice or unreadable. It also fails when the netlist, the cells file, the model library or the limits file is missing, when the limits file does not hold exactly one corner of that name with its process, vdd and temperature, when a schematic has no transistor, and when the netlist has no such subcircuit or has a port that is neither an input of the function, the output nor a supply. The bench picks no worst value. Each state is judged on its own.

## Tests

`make test` runs the bench's own tests on behavioural stand-ins for re_oai21_1_wmin. A stand-in whose Y sits at vdd/2 must fail in all eight states, and one whose high level is 0.89 vdd must fail in exactly the five states where Y is 1, while 0.91 vdd passes. The low level is tested the same way at 0.11 and 0.09 vdd. At ss, a fixed high level of 1.45 V passes and 1.43 V fails, while the same 1.45 V fails at tt, so a bench that took the wrong corner's vdd would be caught. The ss deck must hold the ss section, −40 °C and 1.6 V on VPWR. A fake ngspice prints garbled, missing and repeated levels, an error with exit 0, and crashes, and each of these must fail, as must a missing, garbled or doubled corner.

Two tests run ngspice on the combined models. An inverter schematic with a 0.36 um nfet_01v8 must fail with "could not find a valid modelname", which is the case of a misnamed schematic. The same inverter with special_nfet_01v8 must pass at tt and ss with its levels at the corner's rails.

## Result

The least-width step of the .ci/run at commit 05ab760 (2 cores) printed these levels, in volts, and every run passed.

| A1 | A2 | B1 | Y | Schematic tt | Extracted tt | Older models tt | Schematic ss | Extracted ss |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 1.8000 | 1.8000 | 1.8000 | 1.6000 | 1.6000 |
| 0 | 0 | 1 | 1 | 1.7998 | 1.7995 | 1.7996 | 1.5998 | 1.5993 |
| 0 | 1 | 0 | 1 | 1.8000 | 1.8000 | 1.8000 | 1.6000 | 1.6000 |
| 0 | 1 | 1 | 0 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| 1 | 0 | 0 | 1 | 1.8000 | 1.8000 | 1.8000 | 1.6000 | 1.6000 |
| 1 | 0 | 1 | 0 | 0.0000 | 0.0001 | 0.0001 | 0.0001 | 0.0001 |
| 1 | 1 | 0 | 1 | 1.8000 | 1.8000 | 1.8000 | 1.6000 | 1.6000 |
| 1 | 1 | 1 | 0 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |

The largest step from a rail is in state 0 0 1. It is the one state with Y high where the B1 pfet is off, so Y is held through the series A1 and A2 pfets against the leakage of the A1 and A2 nfets in parallel. The extraction sits 0.3 mV (tt) and 0.5 mV (ss) below the schematic there, and the two model libraries agree on the extraction within 0.1 mV at tt.
