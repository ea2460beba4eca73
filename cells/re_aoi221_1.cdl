* re_aoi221_1: Y = !(A1 * A2 + B1 * B2 + C1)
* C1 sits next to Y in the pull-up, in the kit's stack order, which the sizing loop chose for C1's arcs at the
* cost of one break (the sizing report of re_aoi221_1)
.SUBCKT re_aoi221_1 A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
* pull-up
MP0 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 pc C1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 pa B1 pc VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 pa B2 pc VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN0 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS re_aoi221_1
