* re_aoi22_1: Y = !(A1 * A2 + B1 * B2)
.SUBCKT re_aoi22_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
* pull-up
MP0 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15
MP1 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15
MP2 Y B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.995 l=0.15
MP3 Y B2 pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.995 l=0.15
* pull-down
MN0 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.635 l=0.15
MN1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
MN2 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.635 l=0.15
MN3 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
.ENDS re_aoi22_1
