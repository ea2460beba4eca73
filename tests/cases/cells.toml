# Graphs of tests/cases in restick's cells format, so that restick can read and build each one
[case_f_5_6]
function = "!(A & B | C & D | E)"
peer = "sky130_fd_sc_hd__a221oi_1"
drive = 1

[case_slide54]
function = "!(a & b | c | d)"
peer = "sky130_fd_sc_hd__a211oi_1"
drive = 1

[case_a_bc_d]
function = "!(A & (B | C) & D)"
drive = 1

[case_mux2i_dual]
function = "!(S & A1 | !S & A0)"
peer = "sky130_fd_sc_hd__mux2i_1"
drive = 1
internal = { S_N = "!S" }

[case_mux2i_kit]
function = "!(S & A1 | !S & A0)"
peer = "sky130_fd_sc_hd__mux2i_1"
drive = 1
internal = { S_N = "!S" }

[case_four_odd]
function = "!((A | B | C) & (D | E) & F)"
drive = 1

[case_aoi21_2]
function = "!(A1 & A2 | B1)"
peer = "sky130_fd_sc_hd__a21oi_2"
drive = 2

[case_bridge]
function = "!(A & C | B & D | A & E & D | B & E & C)"
drive = 1

[case_oai222]
function = "!((A1 | A2) & (B1 | B2) & (C1 | C2))"
drive = 1

[case_two_inverters]
function = "!(!A & !B & C)"
drive = 1
internal = { A_N = "!A", B_N = "!B" }

[case_aoi221_c1_folded]
function = "!(A1 & A2 | B1 & B2 | C1)"
peer = "sky130_fd_sc_hd__a221oi_1"
drive = 1
