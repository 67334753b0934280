opamp open loop
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS STAND-IN
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vcm vcm 0 0.6
Ibias vdd nbias dc 5u
XMB nbias nbias 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vpd pdin 0 dc 0
Rpd pdin pd 50

* OPEN-LOOP AC: DC FEEDBACK THROUGH A LARGE INDUCTOR
Xa out inp inn nbias pd vdda 0 opamp
Rinp vcm inp 100
Lfb out inn 1e6
Cin inn ac 1
Vac ac 0 dc 0 ac 1
Rload out vcm 25k
Cload out 0 0.5p

* CLOSED-LOOP INVERTER FOR THE SWING SWEEP
Xb outb inpb innb nbias pd vdda 0 opamp
Rinpb vcm inpb 100
Vs vs 0 dc 0.6
Rib vs innb 50k
Rfb outb innb 50k
Rlb outb vcm 50k
Clb outb 0 0.5p

.control
let iu = vector(3)
let iu[0] = 5u
let iu[1] = 3.5u
let iu[2] = 6.5u
let k = 0
while k < 3
  if k = 0
    set sfx = ""
  end
  if k = 1
    set sfx = "_iu35"
  end
  if k = 2
    set sfx = "_iu65"
  end
  alter Ibias dc = iu[k]

  op
  let offset_mv = 1000*(v(inn) - v(inp))
  echo "offset_mv$sfx = $&offset_mv"

  ac dec 10 1 1e9
  let a = -v(out)/(v(inn) - v(inp))
  let gain_db = vdb(a)[0]
  meas ac ugf when vdb(a)=0
  let pha = 180 + cph(a)*180/pi
  meas ac pm_ol find pha when vdb(a)=0
  let ugf_mhz = ugf/1e6
  echo "gain_db$sfx = $&gain_db"
  echo "ugf_mhz$sfx = $&ugf_mhz"
  echo "pm_ol_deg$sfx = $&pm_ol"

  dc Vs 0.28 0.92 0.005
  let err = v(inpb) - v(innb)
  let ad = deriv(v(outb))/deriv(err)
  meas dc gain_lo find ad when v(outb)=0.3
  meas dc gain_hi find ad when v(outb)=0.9
  let gain_lo_db = 20*log10(abs(gain_lo))
  let gain_hi_db = 20*log10(abs(gain_hi))
  echo "gain_lo_db$sfx = $&gain_lo_db"
  echo "gain_hi_db$sfx = $&gain_hi_db"
  let k = k + 1
end

* supply currents from transients, on and in power-down
alter Ibias dc = 5u
tran 10n 4u
meas tran iavg avg i(Vdda) from=3u to=4u
let idd_ua = -iavg*1e6/2 + 5
echo "idd_ua = $&idd_ua"
alter Ibias dc = 0
alter Vpd dc = {vdd}
tran 10n 4u
meas tran ipd avg i(Vdda) from=3u to=4u
let pd_na = -ipd*1e9/2
echo "pd_na = $&pd_na"
.endc
.end
