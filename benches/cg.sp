clock gate
Vdd vdd 0 {vdd}
Vdut vdd vdut 0
Vclk clksrc 0 pulse(0 {vdd} 5n 1n 1n 18.23n 38.46n)
Rclk clksrc clk 50
Vpd pdsrc 0 pwl(0 {vdd} 500n {vdd} 501n 0 1000n 0 1001n {vdd})
Rpd pdsrc pd 50

Xdut clk pd clkg vdut 0 clock_gate
Xload clkg 0 cparasitic c=150f

.option method=gear reltol=1e-4
.tran 0.05n 1400n
.save v(clk) v(clkg) i(vdut)
.control
run
meas tran vh find v(clk) at=20n
let v10 = 0.1*vh
let v50 = 0.5*vh
let v90 = 0.9*vh
meas tran pdmax1 max v(clkg) from=20n to=500n
meas tran pdmax2 max v(clkg) from=1010n to=1400n
meas tran tclk when v(clk)=$&v50 rise=20
meas tran tg when v(clkg)=$&v50 rise=1 from=$&tclk
meas tran tclkf when v(clk)=$&v50 fall=20
meas tran tgf when v(clkg)=$&v50 fall=1 from=$&tclkf
meas tran t10 when v(clkg)=$&v10 rise=3
meas tran t90 when v(clkg)=$&v90 rise=3
meas tran t90f when v(clkg)=$&v90 fall=3
meas tran t10f when v(clkg)=$&v10 fall=3
meas tran ipd avg i(vdut) from=100n to=484.6n
meas tran ion avg i(vdut) from=600n to=984.6n
let pd_clkg_max_mv = max(pdmax1, pdmax2)*1000
let rise_delay_ns = (tg - tclk)*1e9
let fall_delay_ns = (tgf - tclkf)*1e9
let rise_ns = (t90 - t10)*1e9
let fall_ns = (t10f - t90f)*1e9
let ipd_na = ipd*1e9
let ion_ua = ion*1e6
print pd_clkg_max_mv rise_delay_ns fall_delay_ns rise_ns fall_ns ipd_na ion_ua
.endc
.end
