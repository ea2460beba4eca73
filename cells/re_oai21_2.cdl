* re_oai21_2: Y = !((A1 + A2) * B1), two fingers on every input; each finger of the pfet stack has its own inner node
.SUBCKT re_oai21_2 A1 A2 B1 VGND VNB VPB VPWR Y
* pull-up
MP0 VPWR A1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 pa A2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 VPWR A1 pb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 pb A2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP5 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN0 na A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 na A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 Y B1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN5 Y B1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS re_oai21_2
