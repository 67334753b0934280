opamp_ref V-I loop
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS STAND-IN
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vref2 vref2 0 0.2112
Vdump dump 0 0.55
Ibias pbias 0 dc 5u
XMB pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vpd pdin 0 dc 0
Rpd pdin pd 50

* V-I LOOP WITH THE PROBE AT THE AMPLIFIER OUTPUT
Xa x inp inn pbias pd vdda 0 opamp_ref
Rinp vref2 inp 100
Vpr x g dc 0 ac 0
Ipr 0 x dc 0 ac 0
XM1 dump g inn 0 sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XRn inn 0 0 rppd w=0.5u l=63.8u b=0 m=1
XCW inn 0 cparasitic c=20f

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
  let irn_ua = -i(Vdump)*1e6
  let ierr_pct = 100*(v(inn)/0.2112 - 1)
  echo "irn_ua$sfx = $&irn_ua"
  echo "ierr_pct$sfx = $&ierr_pct"

  alter Vpr acmag = 1
  alter Ipr acmag = 0
  ac dec 50 10k 1g
  let vv = v(x)
  let iv = vpr#branch
  set vplot = $curplot
  alter Vpr acmag = 0
  alter Ipr acmag = 1
  ac dec 50 10k 1g
  let d = 2*({$vplot}.iv*v(x) - {$vplot}.vv*vpr#branch) + {$vplot}.vv + vpr#branch
  let t = d/(1 - d)
  let ph = 180 + cph(t)*180/pi
  meas ac fu when vdb(t)=0 fall=1
  meas ac pm find ph when vdb(t)=0 fall=1
  let gbw_mhz = fu/1e6
  echo "pm_deg$sfx = $&pm"
  echo "gbw_mhz$sfx = $&gbw_mhz"
  let k = k + 1
end

alter Ibias dc = 5u
tran 10n 4u
meas tran iavg avg i(Vdda) from=3u to=4u
let idd_ua = -iavg*1e6 + 5
echo "idd_ua = $&idd_ua"
alter Ibias dc = 0
alter Vpd dc = {vdd}
tran 10n 4u
meas tran ipd avg i(Vdda) from=3u to=4u
let pd_na = -ipd*1e9
echo "pd_na = $&pd_na"
.endc
.end
