* case_slide54: Y = !(a * b + c + d), the example of Lesson 3, slide 54.
* Least breaks: 0 as written and 0 over every form. The slide draws a common path for this gate,
* and with the pull-up written (a || b), c, d from VPWR the order d, c, a, b is one: the pfet
* strip reads Y p2 p1 VPWR p1 and the nfet strip Y VGND Y n1 VGND.
.SUBCKT case_slide54 a b c d VGND VNB VPB VPWR Y
* pull-up
MP0 p1 a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 p1 b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 p2 c p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 Y d p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN0 Y a n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 n1 b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y c VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 Y d VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case_slide54
