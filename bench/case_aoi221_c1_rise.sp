* re_aoi221_1 against sky130_fd_sc_hd__a221oi_1: Y rising as C1 falls, over every side state that lets it rise
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
* straight ramp, tin from 20% to 80%
vc1 c1 0 pwl(0 {vdd} 1n {vdd} '1n + tin / 0.6' 0)
xdut0 high 0 high 0 c1 0 0 vdd vdd ydut0 re_aoi221_1
cdut0 ydut0 0 {cload}
xpeer0 high 0 high 0 c1 0 0 vdd vdd ypeer0 sky130_fd_sc_hd__a221oi_1
cpeer0 ypeer0 0 {cload}
xdut1 high 0 0 high c1 0 0 vdd vdd ydut1 re_aoi221_1
cdut1 ydut1 0 {cload}
xpeer1 high 0 0 high c1 0 0 vdd vdd ypeer1 sky130_fd_sc_hd__a221oi_1
cpeer1 ypeer1 0 {cload}
xdut2 high 0 0 0 c1 0 0 vdd vdd ydut2 re_aoi221_1
cdut2 ydut2 0 {cload}
xpeer2 high 0 0 0 c1 0 0 vdd vdd ypeer2 sky130_fd_sc_hd__a221oi_1
cpeer2 ypeer2 0 {cload}
xdut3 0 high high 0 c1 0 0 vdd vdd ydut3 re_aoi221_1
cdut3 ydut3 0 {cload}
xpeer3 0 high high 0 c1 0 0 vdd vdd ypeer3 sky130_fd_sc_hd__a221oi_1
cpeer3 ypeer3 0 {cload}
xdut4 0 high 0 high c1 0 0 vdd vdd ydut4 re_aoi221_1
cdut4 ydut4 0 {cload}
xpeer4 0 high 0 high c1 0 0 vdd vdd ypeer4 sky130_fd_sc_hd__a221oi_1
cpeer4 ypeer4 0 {cload}
xdut5 0 high 0 0 c1 0 0 vdd vdd ydut5 re_aoi221_1
cdut5 ydut5 0 {cload}
xpeer5 0 high 0 0 c1 0 0 vdd vdd ypeer5 sky130_fd_sc_hd__a221oi_1
cpeer5 ypeer5 0 {cload}
xdut6 0 0 high 0 c1 0 0 vdd vdd ydut6 re_aoi221_1
cdut6 ydut6 0 {cload}
xpeer6 0 0 high 0 c1 0 0 vdd vdd ypeer6 sky130_fd_sc_hd__a221oi_1
cpeer6 ypeer6 0 {cload}
xdut7 0 0 0 high c1 0 0 vdd vdd ydut7 re_aoi221_1
cdut7 ydut7 0 {cload}
xpeer7 0 0 0 high c1 0 0 vdd vdd ypeer7 sky130_fd_sc_hd__a221oi_1
cpeer7 ypeer7 0 {cload}
xdut8 0 0 0 0 c1 0 0 vdd vdd ydut8 re_aoi221_1
cdut8 ydut8 0 {cload}
xpeer8 0 0 0 0 c1 0 0 vdd vdd ypeer8 sky130_fd_sc_hd__a221oi_1
cpeer8 ypeer8 0 {cload}
.tran 1p 4n
.meas tran dut0 trig v(c1) val='vdd / 2' fall=1 targ v(ydut0) val='vdd / 2' rise=1
.meas tran dut1 trig v(c1) val='vdd / 2' fall=1 targ v(ydut1) val='vdd / 2' rise=1
.meas tran dut2 trig v(c1) val='vdd / 2' fall=1 targ v(ydut2) val='vdd / 2' rise=1
.meas tran dut3 trig v(c1) val='vdd / 2' fall=1 targ v(ydut3) val='vdd / 2' rise=1
.meas tran dut4 trig v(c1) val='vdd / 2' fall=1 targ v(ydut4) val='vdd / 2' rise=1
.meas tran dut5 trig v(c1) val='vdd / 2' fall=1 targ v(ydut5) val='vdd / 2' rise=1
.meas tran dut6 trig v(c1) val='vdd / 2' fall=1 targ v(ydut6) val='vdd / 2' rise=1
.meas tran dut7 trig v(c1) val='vdd / 2' fall=1 targ v(ydut7) val='vdd / 2' rise=1
.meas tran dut8 trig v(c1) val='vdd / 2' fall=1 targ v(ydut8) val='vdd / 2' rise=1
.meas tran peer0 trig v(c1) val='vdd / 2' fall=1 targ v(ypeer0) val='vdd / 2' rise=1
.meas tran peer1 trig v(c1) val='vdd / 2' fall=1 targ v(ypeer1) val='vdd / 2' rise=1
.meas tran peer2 trig v(c1) val='vdd / 2' fall=1 targ v(ypeer2) val='vdd / 2' rise=1
.meas tran peer3 trig v(c1) val='vdd / 2' fall=1 targ v(ypeer3) val='vdd / 2' rise=1
.meas tran peer4 trig v(c1) val='vdd / 2' fall=1 targ v(ypeer4) val='vdd / 2' rise=1
.meas tran peer5 trig v(c1) val='vdd / 2' fall=1 targ v(ypeer5) val='vdd / 2' rise=1
.meas tran peer6 trig v(c1) val='vdd / 2' fall=1 targ v(ypeer6) val='vdd / 2' rise=1
.meas tran peer7 trig v(c1) val='vdd / 2' fall=1 targ v(ypeer7) val='vdd / 2' rise=1
.meas tran peer8 trig v(c1) val='vdd / 2' fall=1 targ v(ypeer8) val='vdd / 2' rise=1
.meas tran dut_ps param='1e12 * max(max(max(max(max(max(max(max(dut0, dut1), dut2), dut3), dut4), dut5), dut6), dut7), dut8)'
.meas tran peer_ps param='1e12 * max(max(max(max(max(max(max(max(peer0, peer1), peer2), peer3), peer4), peer5), peer6), peer7), peer8)'
.meas tran c1_rise_ratio param='dut_ps / peer_ps'
.end
