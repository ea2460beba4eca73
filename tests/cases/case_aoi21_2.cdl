* case_aoi21_2: Y = !(A1 * A2 + B1) folded into two fingers a device, six devices a row, as an x2
* cell is drawn. Least breaks: 0 as written and 0 over every form. The order A1, A2, B1, B1, A2, A1
* gives the nfet strip Y n1 VGND Y VGND n1 Y and the pfet strip m VPWR m Y m VPWR m.
.SUBCKT case_aoi21_2 A1 A2 B1 VGND VNB VPB VPWR Y
* pull-up, two fingers a device
MP0 m A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 m A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 m A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 m A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y B1 m VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP5 Y B1 m VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN5 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case_aoi21_2
