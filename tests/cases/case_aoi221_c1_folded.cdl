* case_aoi221_c1_folded: Y = !(A1 * A2 + B1 * B2 + C1) with C1 folded into two fingers and its
* pull-up pair next to Y, as the kit stacks it: VPWR, (A1 || A2), (B1 || B2), (C1 || C1), Y.
* Least breaks: 1 as written and 0 over every form, worked below. Every node of both rows has
* even degree (pfet VPWR 2, pa 4, pb 4, Y 2, nfet Y 4, VGND 4, na 2, nb 2), so an unbroken strip
* is a closed walk, and two devices that meet at a node of degree 2 are neighbours in it, counted
* round the end. The pull-up is a chain of three pairs whose end nodes VPWR and Y have degree 2,
* so a closed walk crosses the chain once out and once back. It walks the two devices of each end
* pair side by side, and the two of the middle pair (B1, B2) with the other pairs between them.
* In the pull-down B1 and B2 meet at nb, which has degree 2, so an unbroken nfet strip walks them
* side by side. No order suits both, so one strip breaks. The order B2, C1, C1, A2, A1, B1 gives
* the nfet strip nb VGND Y VGND na Y nb whole and the pfet strip pa pb Y pb, break, pa VPWR pa pb,
* so one break is enough. The same holds with the C1 pair next to VPWR, where A is in the middle.
* Only with the C1 pair in the middle of the pull-up, whose nfets need not be neighbours, does the
* break go: C1, B1, B2, C1, A1, A2 gives pfet pa pb Y pb pa VPWR pa and nfet VGND Y nb VGND Y na
* VGND. Folding C1 therefore does not bring it next to Y without a break.
.SUBCKT case_aoi221_c1_folded A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
* pull-up
MP0 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 pb B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 pb B2 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y C1 pb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP5 Y C1 pb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN0 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN5 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case_aoi221_c1_folded
