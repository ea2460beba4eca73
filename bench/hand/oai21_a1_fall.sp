* re_oai21_1 and sky130_fd_sc_hd__o21ai_1, A1 falling with A2 low and B1 high, tt, 5 fF, 50 ps
* Written by hand as a second simulation of one arc of peer_re_oai21_1; bench/hand_check.py runs it.
.include models.spice
.include cells.spice
.temp 25

.param vdd=1.8 cload=5f tin=50p
vhigh high 0 {vdd}
va1 a1 0 pwl(0 {vdd} 1n {vdd} '1n + tin / 0.6' 0)

* the switching copies, each on its own supply
vdut pwr_dut 0 {vdd}
xdut a1 0 high 0 0 pwr_dut pwr_dut y_dut re_oai21_1
cdut y_dut 0 {cload}
vpeer pwr_peer 0 {vdd}
xpeer a1 0 high 0 0 pwr_peer pwr_peer y_peer sky130_fd_sc_hd__o21ai_1
cpeer y_peer 0 {cload}

* copies held where the edge ends (A1 low), for the leakage
vdut_held pwr_dut_held 0 {vdd}
xdut_held 0 0 high 0 0 pwr_dut_held pwr_dut_held y_dut_held re_oai21_1
cdut_held y_dut_held 0 {cload}
vpeer_held pwr_peer_held 0 {vdd}
xpeer_held 0 0 high 0 0 pwr_peer_held pwr_peer_held y_peer_held sky130_fd_sc_hd__o21ai_1
cpeer_held y_peer_held 0 {cload}

.control
tran 0.5p 4n 0 0.5p
wrdata waves.txt v(a1) v(y_dut) v(y_peer) i(vdut) i(vpeer) i(vdut_held) i(vpeer_held)
.endc
.end
