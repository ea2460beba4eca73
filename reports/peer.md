# Peer benches

Made by `bench/peer_report.py` from the signoff run of .ci/run at commit a26beda. Each cell runs beside its sky130_fd_sc_hd peer in one deck per corner and point, on the netlists that `signoff extract` writes, and the figures are those of `bench/peer.py`. A ratio above 1 is slower or costlier than the peer.

| Cell | Peer | Corner | Worst arc | Delay ratio | At cload, tin | Energy ratio | At cload, tin | Area um2 | Peer um2 |
|---|---|---|---|---|---|---|---|---|---|
| re_oai21_1 | o21ai_1 | tt | b1_rise_yfall | 0.998 | 20f, 200p | 0.964 | 20f, 50p | 7.104 | 7.104 |
| re_oai21_1 | o21ai_1 | ss | b1_rise_yfall | 0.998 | 20f, 200p | 0.961 | 20f, 50p | 7.104 | 7.104 |
| re_aoi221_1 | a221oi_1 | tt | c1_rise_yfall | 1.163 | 5f, 200p | 1.000 | 5f, 200p | 11.520 | 11.520 |
| re_aoi221_1 | a221oi_1 | ss | c1_fall_yrise | 1.118 | 5f, 50p | 0.981 | 20f, 200p | 11.520 | 11.520 |
| re_aoi211_1 | a211oi_1 | tt | a2_rise_yfall | 0.999 | 5f, 50p | 0.983 | 5f, 200p | 10.048 | 10.048 |
| re_aoi211_1 | a211oi_1 | ss | a2_rise_yfall | 1.000 | 5f, 50p | 0.983 | 20f, 200p | 10.048 | 10.048 |
| re_mux2i_1 | mux2i_1 | tt | a0_fall_yrise | 1.157 | 5f, 50p | 1.030 | 5f, 200p | 12.992 | 12.992 |
| re_mux2i_1 | mux2i_1 | ss | a0_fall_yrise | 1.164 | 5f, 50p | 1.057 | 5f, 200p | 12.992 | 12.992 |

Each area is the bounding box of every drawn layer, as the specification's area rows measure it: signoff's figure for the cell, and the row's bound for the peer.

Arcs that are slower than the peer's at some corner and point, each at its slowest side state:

| Cell | Arc | Least ratio | Greatest ratio | At |
|---|---|---|---|---|
| re_aoi221_1 | a1_rise_yfall | 1.009 | 1.064 | tt, 5f, 50p |
| re_aoi221_1 | a2_rise_yfall | 1.005 | 1.053 | tt, 5f, 50p |
| re_aoi221_1 | c1_fall_yrise | 1.053 | 1.157 | tt, 5f, 50p |
| re_aoi221_1 | c1_rise_yfall | 1.040 | 1.163 | tt, 5f, 200p |
| re_mux2i_1 | a0_fall_yrise | 1.058 | 1.164 | ss, 5f, 50p |
| re_mux2i_1 | a0_rise_yfall | 0.912 | 1.064 | ss, 5f, 50p |
| re_mux2i_1 | a1_rise_yfall | 1.026 | 1.098 | tt, 5f, 50p |
| re_mux2i_1 | s_fall_yrise | 0.977 | 1.014 | ss, 5f, 50p |
| re_mux2i_1 | s_rise_yfall | 0.994 | 1.004 | ss, 5f, 50p |
