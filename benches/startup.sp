bias start-up from power-down
Vdd vdd 0 {vdd}
Vdut vdd vdut 0
Vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 12u 0 12.001u {vdd} 13u {vdd} 13.001u 0)
Rpd pdsrc pd 50

Xdut nbias pbias pd vdut 0 bias

* LOADS
Xcn nbias 0 cparasitic c=1.5p
Xcp pbias vdd cparasitic c=0.5p
Xmn nd nbias 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vsn nd 0 0.5
Xmp pdrain pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vsp pdrain 0 0.6

.option method=gear reltol=1e-4
.tran 2n 22u
.save i(vsn) i(vsp) i(vdut)
.control
run
let in = -i(vsn)
let ip = i(vsp)
meas tran ifinal avg in from=11u to=12u
meas tran ipfinal avg ip from=11u to=12u
meas tran idd_pd avg i(vdut) from=1.5u to=2u
meas tran idd_on avg i(vdut) from=11u to=12u
let err = abs(in/ifinal - 1)
meas tran tlast1 when err=0.02 cross=last from=2u to=12u
meas tran ifinal2 avg in from=21u to=22u
meas tran tlast2 when err=0.02 cross=last from=13u to=22u
let bias_us = (tlast1 - 2.001u)*1e6
let restart_us = (tlast2 - 13.001u)*1e6
let ibias_ua = ifinal*1e6
let ipbias_ua = ipfinal*1e6
let restart_pct = (ifinal2/ifinal - 1)*100
let ipd_na = idd_pd*1e9
let ion_ua = idd_on*1e6
print bias_us restart_us ibias_ua ipbias_ua restart_pct ipd_na ion_ua
.endc
.end
