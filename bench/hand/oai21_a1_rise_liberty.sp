* re_oai21_1, A1 rising with A2 low and B1 high, tt, 53.1329 ps, 1.16639 fF
* Written by hand as a second simulation of one point of the tt Liberty; bench/liberty_check.py runs it.
.include models.spice
.include cells.spice
.temp 25

.param vdd=1.8 cload=1.16639f tin=53.1329p
vhigh high 0 {vdd}
va1 a1 0 pwl(0 0 1n 0 '1n + tin / 0.6' {vdd})

* the switching copy
vdut pwr_dut 0 {vdd}
xdut a1 0 high 0 0 pwr_dut pwr_dut y_dut re_oai21_1
cdut y_dut 0 {cload}

* a copy held where the edge ends (A1 high), for the leakage
vheld pwr_held 0 {vdd}
xheld high 0 high 0 0 pwr_held pwr_held y_held re_oai21_1
cheld y_held 0 {cload}

.control
tran 0.25p 3n 0 0.25p
wrdata waves.txt v(a1) v(y_dut) i(vdut) i(vheld)
.endc
.end
