# Peer benches

Made by `bench/peer_report.py` from the signoff run of .ci/run at commit 06684c4. Each cell runs beside its sky130_fd_sc_hd peer in one deck per corner and point, on the netlists that `signoff extract` writes, and the figures are those of `bench/peer.py`. A ratio above 1 is slower or costlier than the peer.

| Cell | Peer | Corner | Worst arc | Delay ratio | At cload, tin | Energy ratio | At cload, tin | Area um2 | Peer um2 |
|---|---|---|---|---|---|---|---|---|---|
| re_oai21_1 | o21ai_1 | tt | b1_rise_yfall | 0.998 | 20f, 200p | 0.964 | 20f, 50p | 7.104 | 7.104 |
| re_oai21_1 | o21ai_1 | ss | b1_rise_yfall | 0.998 | 20f, 200p | 0.961 | 20f, 50p | 7.104 | 7.104 |
| re_aoi221_1 | a221oi_1 | tt | a1_fall_yrise | 0.999 | 20f, 200p | 0.930 | 20f, 50p | 12.992 | 11.520 |
| re_aoi221_1 | a221oi_1 | ss | a1_fall_yrise | 0.996 | 20f, 200p | 0.918 | 20f, 50p | 12.992 | 11.520 |
| re_aoi211_1 | a211oi_1 | tt | a2_fall_yrise | 0.999 | 20f, 50p | 0.983 | 5f, 200p | 10.048 | 10.048 |
| re_aoi211_1 | a211oi_1 | ss | a2_fall_yrise | 1.000 | 20f, 50p | 0.983 | 5f, 200p | 10.048 | 10.048 |
| re_mux2i_1 | mux2i_1 | tt | a0_rise_yfall | 1.063 | 5f, 50p | 1.084 | 5f, 200p | 15.936 | 12.992 |
| re_mux2i_1 | mux2i_1 | ss | s_fall_yrise | 1.073 | 5f, 50p | 1.095 | 5f, 200p | 15.936 | 12.992 |
| re_aoi21_1 | a21oi_1 | tt | a2_fall_yrise | 1.006 | 5f, 50p | 1.020 | 5f, 200p | 8.576 | 7.104 |
| re_aoi21_1 | a21oi_1 | ss | a2_fall_yrise | 1.006 | 5f, 50p | 1.016 | 5f, 200p | 8.576 | 7.104 |
| re_aoi22_1 | a22oi_1 | tt | a2_fall_yrise | 0.999 | 20f, 200p | 0.844 | 20f, 50p | 10.048 | 10.048 |
| re_aoi22_1 | a22oi_1 | ss | a1_rise_yfall | 0.994 | 20f, 200p | 0.815 | 20f, 50p | 10.048 | 10.048 |
| re_oai22_1 | o22ai_1 | tt | a1_rise_yfall | 1.021 | 5f, 50p | 1.046 | 5f, 200p | 10.048 | 8.576 |
| re_oai22_1 | o22ai_1 | ss | a1_fall_yrise | 1.022 | 5f, 50p | 1.046 | 5f, 200p | 10.048 | 8.576 |
| re_inv_1 | inv_1 | tt | a_fall_yrise | 0.999 | 20f, 200p | 0.939 | 20f, 50p | 5.632 | 5.632 |
| re_inv_1 | inv_1 | ss | a_fall_yrise | 0.998 | 20f, 200p | 0.939 | 20f, 50p | 5.632 | 5.632 |
| re_aoi21_2 | a21oi_2 | tt | b1_fall_yrise | 0.999 | 20f, 200p | 0.974 | 20f, 50p | 11.520 | 11.520 |
| re_aoi21_2 | a21oi_2 | ss | a2_rise_yfall | 0.998 | 20f, 200p | 0.973 | 20f, 50p | 11.520 | 11.520 |
| re_oai21_2 | o21ai_2 | tt | b1_fall_yrise | 1.013 | 5f, 50p | 1.012 | 5f, 200p | 12.992 | 11.520 |
| re_oai21_2 | o21ai_2 | ss | b1_fall_yrise | 1.014 | 5f, 50p | 1.017 | 5f, 200p | 12.992 | 11.520 |

Each area is the bounding box of every drawn layer, as the specification's area rows measure it: signoff's figure for the cell, and the row's bound for the peer.

Arcs that are slower than the peer's at some corner and point, each at its slowest side state:

| Cell | Arc | Least ratio | Greatest ratio | At |
|---|---|---|---|---|
| re_mux2i_1 | a0_fall_yrise | 1.012 | 1.042 | ss, 5f, 50p |
| re_mux2i_1 | a0_rise_yfall | 1.022 | 1.063 | tt, 5f, 50p |
| re_mux2i_1 | a1_fall_yrise | 1.007 | 1.029 | ss, 5f, 50p |
| re_mux2i_1 | a1_rise_yfall | 0.998 | 1.012 | ss, 5f, 50p |
| re_mux2i_1 | s_fall_yfall | 0.992 | 1.004 | tt, 20f, 50p |
| re_mux2i_1 | s_fall_yrise | 1.019 | 1.073 | ss, 5f, 50p |
| re_mux2i_1 | s_rise_yfall | 1.021 | 1.071 | ss, 5f, 50p |
| re_mux2i_1 | s_rise_yrise | 1.015 | 1.050 | ss, 5f, 50p |
| re_aoi21_1 | a1_fall_yrise | 0.997 | 1.000 | tt, 5f, 200p |
| re_aoi21_1 | a2_fall_yrise | 1.002 | 1.006 | ss, 5f, 50p |
| re_aoi21_1 | a2_rise_yfall | 1.001 | 1.005 | tt, 5f, 50p |
| re_aoi21_1 | b1_fall_yrise | 0.999 | 1.001 | tt, 5f, 200p |
| re_aoi21_1 | b1_rise_yfall | 0.999 | 1.002 | tt, 5f, 200p |
| re_oai22_1 | a1_fall_yrise | 1.008 | 1.022 | ss, 5f, 50p |
| re_oai22_1 | a1_rise_yfall | 1.010 | 1.021 | tt, 5f, 50p |
| re_oai22_1 | a2_fall_yrise | 1.005 | 1.015 | ss, 5f, 50p |
| re_oai22_1 | a2_rise_yfall | 1.007 | 1.016 | tt, 5f, 50p |
| re_oai22_1 | b1_fall_yrise | 1.004 | 1.016 | tt, 5f, 200p |
| re_oai22_1 | b1_rise_yfall | 1.002 | 1.008 | tt, 5f, 200p |
| re_oai22_1 | b2_fall_yrise | 1.000 | 1.006 | ss, 5f, 200p |
| re_oai22_1 | b2_rise_yfall | 1.000 | 1.003 | tt, 5f, 200p |
| re_oai21_2 | b1_fall_yrise | 1.004 | 1.014 | ss, 5f, 50p |
| re_oai21_2 | b1_rise_yfall | 1.002 | 1.010 | ss, 5f, 50p |
