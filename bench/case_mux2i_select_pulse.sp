* re_mux2i_1 against sky130_fd_sc_hd__mux2i_1: Y as S falls and rises with both data inputs equal, where Y must hold still
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
* S falls at 1 ns and rises at 3 ns, each a straight ramp with tin from 20% to 80%
vs s 0 pwl(0 {vdd} 1n {vdd} '1n + tin / 0.6' 0 3n 0 '3n + tin / 0.6' {vdd})
* both data inputs high: Y stays low
xduthigh high high s 0 0 vdd vdd yduthigh re_mux2i_1
cduthigh yduthigh 0 {cload}
xpeerhigh high high s 0 0 vdd vdd ypeerhigh sky130_fd_sc_hd__mux2i_1
cpeerhigh ypeerhigh 0 {cload}
* both data inputs low: Y stays high
xdutlow 0 0 s 0 0 vdd vdd ydutlow re_mux2i_1
cdutlow ydutlow 0 {cload}
xpeerlow 0 0 s 0 0 vdd vdd ypeerlow sky130_fd_sc_hd__mux2i_1
cpeerlow ypeerlow 0 {cload}
.tran 1p 5n
.meas tran dut_high_peak max v(yduthigh) from=0.5n to=5n
.meas tran dut_low_floor min v(ydutlow) from=0.5n to=5n
.meas tran peer_high_peak max v(ypeerhigh) from=0.5n to=5n
.meas tran peer_low_floor min v(ypeerlow) from=0.5n to=5n
* the larger of the two excursions from the level Y should hold, as a fraction of vdd
.meas tran dut_pulse param='max(dut_high_peak, vdd - dut_low_floor) / vdd'
.meas tran peer_pulse param='max(peer_high_peak, vdd - peer_low_floor) / vdd'
.end
