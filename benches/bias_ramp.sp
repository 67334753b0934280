bias start-up across a supply ramp
Vdd vdd 0 pwl(0 0 10u {vdd})
Vdut vdd vdut 0
Vpd pd 0 0
Rpd pd pdin 50

Xdut nbias pbias pdin vdut 0 bias

* LOADS
Xcn nbias 0 cparasitic c=1.5p
Xcp pbias vdd cparasitic c=0.5p
Xmn nd nbias 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vsn nd 0 0.5

* All nodes start at 0 V.
.option method=gear reltol=1e-4
.tran 5n 20u uic
.save i(vsn) i(vdut) v(xdut.xb)
.control
run
let in = -i(vsn)
meas tran ifinal avg in from=19u to=20u
meas tran idd_on avg i(vdut) from=19u to=20u
meas tran vxb find v(xdut.xb) at=20u
let err = abs(in/ifinal - 1)
meas tran tlast when err=0.02 cross=last from=0 to=20u
let ramp_settle_us = tlast*1e6
let ramp_ibias_ua = ifinal*1e6
let ramp_ion_ua = idd_on*1e6
print ramp_settle_us ramp_ibias_ua ramp_ion_ua vxb
.endc
.end
