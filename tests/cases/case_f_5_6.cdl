* case_f_5_6: F = !(A * B + C * D + E), the worked example of CMOS Circuit Design Processes,
* section 5-6, figures 5-43 to 5-48, with E between the two pull-up pairs as drawn there.
* Least breaks: 0 as written and 0 over every form. The book finds the common path A, B, E, D, C,
* which gives the pfet strip p1 VPWR p1 p2 Y p2 and the nfet strip Y n1 VGND Y n2 VGND.
.SUBCKT case_f_5_6 A B C D E VGND VNB VPB VPWR Y
* pull-up
MP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 p2 E p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 Y C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y D p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y D n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 Y E VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case_f_5_6
