* case_bridge: a pull-down with E across its two inner nodes (a Wheatstone bridge). Series and
* parallel merging, the read-back of CMOS Circuit Design Processes, section 5-6, note 2, cannot take
* it apart, so restick refuses it and names the nodes left. The pull-up is not its dual and is
* never read, because the pull-down fails first.
.SUBCKT case_bridge A B C D E VGND VNB VPB VPWR Y
* pull-up
MP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 p2 C p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 p2 D p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y E p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down: E bridges the two inner nodes
MN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 Y B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n1 E n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 n2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case_bridge
