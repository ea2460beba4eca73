* case_four_odd: Y = !((A + B + C) * (D + E) * F), written with the group of three on the output.
* Least breaks: 1 as written, 0 over every form, worked here. As written the pull-down nodes
* Y, n1, n2 and VGND have degrees 3, 5, 3 and 1, four odd nodes, so the nfet strip needs two
* trails and one break at least. The order C, B, A, D, E, F gives one: nfet Y n1 Y n1 n2 n1, break,
* n2 VGND, with the pfet strip Y p2 p1 VPWR p3 Y VPWR whole. With the pair D, E on the output
* (Y, D || E, n1, A || B || C, n2, F, VGND) the degrees are 2, 5, 4 and 1 and the order
* E, D, A, B, C, F needs no break: nfet n1 Y n1 n2 n1 n2 VGND and pfet Y p3 VPWR p1 p2 Y VPWR.
.SUBCKT case_four_odd A B C D E F VGND VNB VPB VPWR Y
* pull-up
MP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 p2 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 Y C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 p3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y E p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP5 Y F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y C n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 n1 D n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 n1 E n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN5 n2 F VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case_four_odd
