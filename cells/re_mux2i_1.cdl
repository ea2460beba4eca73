* re_mux2i_1: Y = !(S ? A1 : A0), with its select inverter S_N = !S
.SUBCKT re_mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
* select inverter
MP0 S_N S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN0 S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-up: a data pfet in each branch
MP1 pa A1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 VPWR S_N pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 pb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y A0 pb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN1 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 na S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 nb S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 Y A0 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS re_mux2i_1
