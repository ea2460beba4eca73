* case_a_bc_d: Y = !(A * (B + C) * D), written with the parallel pair in the middle of the stack.
* Least breaks: 1 as written, 0 over every form, worked here. As written the pull-down nodes
* Y, n1, n2 and VGND have degrees 1, 3, 3 and 1. Four odd nodes need two trails, so the nfet
* strip breaks once at least, and the order A, C, B, D gives exactly that: nfet Y n1 n2 n1, break,
* n2 VGND, with the pfet strip VPWR Y p1 VPWR Y whole. With the pair moved next to VGND
* (Y, A, n1, D, n2, B || C, VGND) the order B, C, D, A needs no break: nfet n2 VGND n2 n1 Y and
* pfet VPWR p1 Y VPWR Y.
.SUBCKT case_a_bc_d A B C D VGND VNB VPB VPWR Y
* pull-up
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 Y C p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n1 C n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 n2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case_a_bc_d
