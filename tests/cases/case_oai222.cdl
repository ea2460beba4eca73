* case_oai222: Y = !((A1 + A2) * (B1 + B2) * (C1 + C2))
* Least breaks: 1 as written and 1 over every form, worked below.
* In the pull-up each pair X1, X2 is a series chain whose inner node has degree 2, so an unbroken
* pfet strip walks X1 and X2 side by side. The pull-down nodes Y, n1, n2 and VGND all have even
* degree, so an unbroken nfet strip is a closed walk in which X1 and X2 are again side by side.
* Two parallel devices walked side by side go out and come back to the same node, so an unbroken
* nfet walk stays on one node between pairs. The A pair touches Y and n1 only and the C pair n2 and
* VGND only, so no node serves both and one strip must break. The order A1 A2 B2 B1 C1 C2 gives
* the pfet strip VPWR pa Y pb VPWR pc Y and the nfet strip n1 Y n1 n2 n1, break, n2 VGND n2, so one
* break is enough. Reordering the series groups or the chains keeps every one of these degrees, so
* every form needs the one break.
.SUBCKT case_oai222 A1 A2 B1 B2 C1 C2 VGND VNB VPB VPWR Y
* pull-up
MP0 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 Y A2 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 pb B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 Y B2 pb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 pc C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP5 Y C2 pc VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down
MN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n1 B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 n1 B2 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 n2 C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN5 n2 C2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS case_oai222
