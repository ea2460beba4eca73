* case_mux2i_dual: Y = !(S ? A1 : A0) with its select inverter (S_N = !S) and the pull-up
* written as the structural dual of the pull-down.
* Least breaks: 0 as written and 0 over every form. The order S, A1, A0, S_N, S puts the inverter's
* pfet at the left end and its nfet at the right end, and both strips stay whole:
* pfet S_N VPWR m Y m VPWR and nfet VGND n1 Y n2 VGND S_N. S and S_N then each run on vertical
* poly through both rows, as the select lines do in CMOS Circuit Design Processes, figure 5-33.
.SUBCKT case_mux2i_dual A0 A1 S VGND VNB VPB VPWR Y
* select inverter
MP0 S_N S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN0 S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-up
MP1 m S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 m A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 Y S_N m VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y A0 m VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 Y A0 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 n2 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case_mux2i_dual
