* re_aoi21_2: Y = !(A1 * A2 + B1), two fingers on every input; each finger of the nfet stack has its own inner node
.SUBCKT re_aoi21_2 A1 A2 B1 VGND VNB VPB VPWR Y
* pull-up
MP0 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.995 l=0.15
MP5 Y B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.995 l=0.15
* pull-down
MN0 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y A1 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 nb A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN5 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS re_aoi21_2
