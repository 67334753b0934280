opamp loop gain by Tian probes
.option method=gear reltol=1e-4

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vpd pd 0 0

* INTEGRATOR, 3.0 PF, 5 K 100 K 241 K IN
Ibint3p0a vdd nbint3p0a dc 5u
XMBint3p0a nbint3p0a nbint3p0a 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xint3p0a xint3p0a pint3p0a mint3p0a nbint3p0a pd vdd 0 opamp
Rpint3p0a vcm pint3p0a 100
Vprint3p0a xint3p0a yint3p0a dc 0 ac 0
Iprint3p0a 0 xint3p0a dc 0 ac 0
Cmint3p0a mint3p0a 0 0.3p
Raint3p0a vcm mint3p0a 5k
Rbint3p0a vcm mint3p0a 100k
Rcint3p0a vcm mint3p0a 241k
Cfint3p0a yint3p0a mint3p0a 3.0p
Lfint3p0a yint3p0a mint3p0a 1k
Coint3p0a yint3p0a 0 0.5p
Rlaint3p0a yint3p0a vcm 100k
Rlbint3p0a yint3p0a vcm 241k
Rlcint3p0a yint3p0a vcm 50k

* INTEGRATOR, 6.8 PF, 5 K 100 K 241 K IN
Ibint6p8a vdd nbint6p8a dc 5u
XMBint6p8a nbint6p8a nbint6p8a 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xint6p8a xint6p8a pint6p8a mint6p8a nbint6p8a pd vdd 0 opamp
Rpint6p8a vcm pint6p8a 100
Vprint6p8a xint6p8a yint6p8a dc 0 ac 0
Iprint6p8a 0 xint6p8a dc 0 ac 0
Cmint6p8a mint6p8a 0 0.3p
Raint6p8a vcm mint6p8a 5k
Rbint6p8a vcm mint6p8a 100k
Rcint6p8a vcm mint6p8a 241k
Cfint6p8a yint6p8a mint6p8a 6.8p
Lfint6p8a yint6p8a mint6p8a 1k
Coint6p8a yint6p8a 0 0.5p
Rlaint6p8a yint6p8a vcm 100k
Rlbint6p8a yint6p8a vcm 241k
Rlcint6p8a yint6p8a vcm 50k

* INTEGRATOR, 3.0 PF, 241 K IN
Ibint3p0b vdd nbint3p0b dc 5u
XMBint3p0b nbint3p0b nbint3p0b 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xint3p0b xint3p0b pint3p0b mint3p0b nbint3p0b pd vdd 0 opamp
Rpint3p0b vcm pint3p0b 100
Vprint3p0b xint3p0b yint3p0b dc 0 ac 0
Iprint3p0b 0 xint3p0b dc 0 ac 0
Cmint3p0b mint3p0b 0 0.3p
Rcint3p0b vcm mint3p0b 241k
Cfint3p0b yint3p0b mint3p0b 3.0p
Lfint3p0b yint3p0b mint3p0b 1k
Coint3p0b yint3p0b 0 0.5p
Rlaint3p0b yint3p0b vcm 100k
Rlbint3p0b yint3p0b vcm 241k
Rlcint3p0b yint3p0b vcm 50k

* INTEGRATOR, 6.8 PF, 241 K IN
Ibint6p8b vdd nbint6p8b dc 5u
XMBint6p8b nbint6p8b nbint6p8b 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xint6p8b xint6p8b pint6p8b mint6p8b nbint6p8b pd vdd 0 opamp
Rpint6p8b vcm pint6p8b 100
Vprint6p8b xint6p8b yint6p8b dc 0 ac 0
Iprint6p8b 0 xint6p8b dc 0 ac 0
Cmint6p8b mint6p8b 0 0.3p
Rcint6p8b vcm mint6p8b 241k
Cfint6p8b yint6p8b mint6p8b 6.8p
Lfint6p8b yint6p8b mint6p8b 1k
Coint6p8b yint6p8b 0 0.5p
Rlaint6p8b yint6p8b vcm 100k
Rlbint6p8b yint6p8b vcm 241k
Rlcint6p8b yint6p8b vcm 50k

* UNITY INVERTER WITH THE ADC LOAD
Ibinvadc vdd nbinvadc dc 5u
XMBinvadc nbinvadc nbinvadc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvadc xinvadc pinvadc minvadc nbinvadc pd vdd 0 opamp
Rpinvadc vcm pinvadc 100
Vprinvadc xinvadc yinvadc dc 0 ac 0
Iprinvadc 0 xinvadc dc 0 ac 0
Cminvadc minvadc 0 0.05p
Riinvadc vcm minvadc 50k
Rfinvadc yinvadc minvadc 50k
Cainvadc yinvadc 0 2p
Rsinvadc yinvadc sinvadc 1k
Csinvadc sinvadc 0 5p
Rlinvadc yinvadc vcm 100k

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
  alter Ibint3p0a dc = iu[k]
  alter Ibint6p8a dc = iu[k]
  alter Ibint3p0b dc = iu[k]
  alter Ibint6p8b dc = iu[k]
  alter Ibinvadc dc = iu[k]

  * voltage injection
  alter Vprint3p0a acmag = 1
  alter Iprint3p0a acmag = 0
  alter Vprint6p8a acmag = 1
  alter Iprint6p8a acmag = 0
  alter Vprint3p0b acmag = 1
  alter Iprint3p0b acmag = 0
  alter Vprint6p8b acmag = 1
  alter Iprint6p8b acmag = 0
  alter Vprinvadc acmag = 1
  alter Iprinvadc acmag = 0
  ac dec 50 10k 1g
  let vint3p0a = v(xint3p0a)
  let iint3p0a = vprint3p0a#branch
  let vint6p8a = v(xint6p8a)
  let iint6p8a = vprint6p8a#branch
  let vint3p0b = v(xint3p0b)
  let iint3p0b = vprint3p0b#branch
  let vint6p8b = v(xint6p8b)
  let iint6p8b = vprint6p8b#branch
  let vinvadc = v(xinvadc)
  let iinvadc = vprinvadc#branch
  set vplot = $curplot

  * current injection
  alter Vprint3p0a acmag = 0
  alter Iprint3p0a acmag = 1
  alter Vprint6p8a acmag = 0
  alter Iprint6p8a acmag = 1
  alter Vprint3p0b acmag = 0
  alter Iprint3p0b acmag = 1
  alter Vprint6p8b acmag = 0
  alter Iprint6p8b acmag = 1
  alter Vprinvadc acmag = 0
  alter Iprinvadc acmag = 1
  ac dec 50 10k 1g
  let pm_min = 360
  let gbw_min = 1e12
  let d = 2*({$vplot}.iint3p0a*v(xint3p0a) - {$vplot}.vint3p0a*vprint3p0a#branch) + {$vplot}.vint3p0a + vprint3p0a#branch
  let tint3p0a = d/(1 - d)
  let phint3p0a = 180 + cph(tint3p0a)*180/pi
  meas ac fint3p0a when vdb(tint3p0a)=0 fall=1
  meas ac pmint3p0a find phint3p0a when vdb(tint3p0a)=0 fall=1
  let gbw = fint3p0a/1e6
  echo "pm_int3p0a_deg$sfx = $&pmint3p0a"
  echo "gbw_int3p0a_mhz$sfx = $&gbw"
  if pmint3p0a < pm_min
    let pm_min = pmint3p0a
  end
  if gbw < gbw_min
    let gbw_min = gbw
  end
  let d = 2*({$vplot}.iint6p8a*v(xint6p8a) - {$vplot}.vint6p8a*vprint6p8a#branch) + {$vplot}.vint6p8a + vprint6p8a#branch
  let tint6p8a = d/(1 - d)
  let phint6p8a = 180 + cph(tint6p8a)*180/pi
  meas ac fint6p8a when vdb(tint6p8a)=0 fall=1
  meas ac pmint6p8a find phint6p8a when vdb(tint6p8a)=0 fall=1
  let gbw = fint6p8a/1e6
  echo "pm_int6p8a_deg$sfx = $&pmint6p8a"
  echo "gbw_int6p8a_mhz$sfx = $&gbw"
  if pmint6p8a < pm_min
    let pm_min = pmint6p8a
  end
  if gbw < gbw_min
    let gbw_min = gbw
  end
  let d = 2*({$vplot}.iint3p0b*v(xint3p0b) - {$vplot}.vint3p0b*vprint3p0b#branch) + {$vplot}.vint3p0b + vprint3p0b#branch
  let tint3p0b = d/(1 - d)
  let phint3p0b = 180 + cph(tint3p0b)*180/pi
  meas ac fint3p0b when vdb(tint3p0b)=0 fall=1
  meas ac pmint3p0b find phint3p0b when vdb(tint3p0b)=0 fall=1
  let gbw = fint3p0b/1e6
  echo "pm_int3p0b_deg$sfx = $&pmint3p0b"
  echo "gbw_int3p0b_mhz$sfx = $&gbw"
  if pmint3p0b < pm_min
    let pm_min = pmint3p0b
  end
  if gbw < gbw_min
    let gbw_min = gbw
  end
  let d = 2*({$vplot}.iint6p8b*v(xint6p8b) - {$vplot}.vint6p8b*vprint6p8b#branch) + {$vplot}.vint6p8b + vprint6p8b#branch
  let tint6p8b = d/(1 - d)
  let phint6p8b = 180 + cph(tint6p8b)*180/pi
  meas ac fint6p8b when vdb(tint6p8b)=0 fall=1
  meas ac pmint6p8b find phint6p8b when vdb(tint6p8b)=0 fall=1
  let gbw = fint6p8b/1e6
  echo "pm_int6p8b_deg$sfx = $&pmint6p8b"
  echo "gbw_int6p8b_mhz$sfx = $&gbw"
  if pmint6p8b < pm_min
    let pm_min = pmint6p8b
  end
  if gbw < gbw_min
    let gbw_min = gbw
  end
  let d = 2*({$vplot}.iinvadc*v(xinvadc) - {$vplot}.vinvadc*vprinvadc#branch) + {$vplot}.vinvadc + vprinvadc#branch
  let tinvadc = d/(1 - d)
  let phinvadc = 180 + cph(tinvadc)*180/pi
  meas ac finvadc when vdb(tinvadc)=0 fall=1
  meas ac pminvadc find phinvadc when vdb(tinvadc)=0 fall=1
  let gbw = finvadc/1e6
  echo "pm_invadc_deg$sfx = $&pminvadc"
  echo "gbw_invadc_mhz$sfx = $&gbw"
  if pminvadc < pm_min
    let pm_min = pminvadc
  end
  echo "pm_deg$sfx = $&pm_min"
  echo "gbw_mhz$sfx = $&gbw_min"
  let k = k + 1
end
.endc
.end
