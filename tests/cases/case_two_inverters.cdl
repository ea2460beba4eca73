* case_two_inverters: Y = !(A_N * B_N * C) with A_N = !A and B_N = !B, three stages in two strips.
* Least breaks: 2 as written and 2 over every form, with 3 output regions and 1 split slot, worked
* below. In the nfet row A_N, B_N and Y each end one device (degree 1), VGND ends both inverters
* and the stack (degree 3), and the inner nodes n1 and n2 have degree 2. Four odd nodes need two
* trails, so the nfet strip breaks once at least. In the pfet row A_N and B_N again have degree 1,
* Y ends three parallel devices (degree 3) and VPWR five (degree 5), so the pfet strip breaks once
* at least too. Reordering the stack keeps every degree, so every form needs both breaks. Y ends
* one nfet and three pfet devices, and a region touches at most two devices, so Y needs at least
* 1 + 2 regions. The order C, B_N, A_N, B, A reaches all of it: nfet VGND n2 n1 Y, break,
* B_N VGND A_N, and pfet VPWR Y VPWR Y, break, B_N VPWR A_N. Both strips break between the third
* and fourth columns, so the two breaks split one slot between them.
.SUBCKT case_two_inverters A B C VGND VNB VPB VPWR Y
* input inverters
MP0 A_N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN0 A_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 B_N B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN1 B_N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-up
MP2 Y A_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 Y B_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN2 Y A_N n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 n1 B_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case_two_inverters
