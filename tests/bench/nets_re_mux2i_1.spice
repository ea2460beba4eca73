* cut from a signoff extract netlist of re_mux2i_1: every transistor, and the wiring capacitors on Y
.subckt re_mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
X0 pa s_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.265 ps=1.53 w=1 l=0.15
X1 na A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.26975 pd=1.48 as=0.17225 ps=1.18 w=0.65 l=0.15
X2 VGND S s_n VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.18 as=0.182 ps=1.86 w=0.65 l=0.15
X3 VPWR S s_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=1.53 as=0.28 ps=2.56 w=1 l=0.15
X4 nb s_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.26975 pd=1.48 as=0.17225 ps=1.18 w=0.65 l=0.15
X5 VPWR S pb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
X6 Y A0 nb VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.18 as=0.26975 ps=1.48 w=0.65 l=0.15
X7 VGND S na VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.26975 ps=1.48 w=0.65 l=0.15
X8 pa A1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.265 ps=1.53 w=1 l=0.15
X9 Y A0 pb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=1.53 as=0.28 ps=2.56 w=1 l=0.15
Cw6 A0 Y 3.965e-17
Cw16 A1 Y 6.741e-17
Cw24 S Y 9.477e-17
Cw33 VGND Y 1.312e-17
Cw41 VNB Y 1.534e-17
Cw46 VPB Y 1.64e-17
Cw50 VPWR Y 2.863e-17
Cw56 Y na 5.72e-18
Cw57 Y nb 3.93e-18
Cw58 Y pa 1.67e-17
Cw59 Y pb 1.4476e-16
Cw60 Y s_n 4.52e-18
.ends re_mux2i_1
