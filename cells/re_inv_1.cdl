* re_inv_1: Y = !A
.SUBCKT re_inv_1 A VGND VNB VPB VPWR Y
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.995 l=0.15
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS re_inv_1
