* case_mux2i_kit: Y = !(S ? A1 : A0) with its select inverter (S_N = !S) and the pull-up of
* sky130_fd_sc_hd__mux2i_1, which is correct but is not the structural dual of the pull-down.
* Least breaks: 2 as written, 0 over every form, worked here. In the nfet graph S_N has degree 1
* and VGND degree 3, so an unbroken nfet strip starts at S_N, crosses the inverter to VGND and goes
* round the loop VGND n1 Y n2 VGND one way or the other (or the same backwards). Its gates then
* hold the block S, A1, A0, S_N or its reverse. In the pfet row A1's device (p2 to Y) shares no
* net with either S device (VPWR to S_N, VPWR to p1) and A0's device (p1 to Y) none with the S_N
* device (VPWR to p2), so that block costs two pfet breaks. In the same way an unbroken pfet strip
* holds the block S, A0, A1, S_N, which costs two nfet breaks, and if neither strip is whole each
* breaks at least once. The order S_N, A0, A1, S, S keeps the nfet strip whole and breaks the pfet
* strip twice. Reordering the series pairs gives forms with no break, for example the order
* S, A1, S_N, A0, S with the pull-down Y A1 n1 S VGND and Y S_N n2 A0 VGND and the pull-up
* VPWR A1 p2 S_N Y and VPWR S p1 A0 Y.
.SUBCKT case_mux2i_kit A0 A1 S VGND VNB VPB VPWR Y
* select inverter
MP0 S_N S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN0 S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-up as in sky130_fd_sc_hd__mux2i_1
MP1 p1 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 Y A0 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 p2 S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y A1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 Y A0 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 n2 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case_mux2i_kit
