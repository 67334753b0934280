filter op-amp open loop on its own bias, for the model
.option method=gear reltol=1e-4

* BIAS AND COMMON MODE
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias nbias pbias pd vdd 0 bias
Vcmsrc vcm_src 0 0.6
Rcm vcm_src vcm 100

* OPEN LOOP, DC FEEDBACK THROUGH A LARGE INDUCTOR
* The load is int1's: R1 and R2 lines to virtual grounds near VCM, the bank's bottom plate and wiring.
Xa out vcm inn nbias pd vdd 0 opamp
Lfb out inn 1e6
Cin inn drive 1
Vac drive 0 dc 0 ac 1
Rload out vcm 72k
Cload out 0 0.5p

.control
ac dec 20 1 1g
let gain = -v(out) / v(inn)
let a0 = mag(gain)[0]
meas ac ugf when vdb(gain)=0
let gbw_hz = ugf
print a0 gbw_hz
.endc
.end
