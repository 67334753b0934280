.subckt tuner VC VREF2 VCM RAMP_INT RAMP_RST TUNE_EN PBIAS VDD VSS

* INPUT BUFFERS
XMEN1 ENB TUNE_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEP1 ENB TUNE_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN1 INTB RAMP_INT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP1 INTB RAMP_INT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN2 INTP INTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP2 INTP INTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN1 RSTB RAMP_RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRP1 RSTB RAMP_RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN2 RSTP RSTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 0.4 pF of reset gates
XMRP2 RSTP RSTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* V-I CONVERTER
* I = VREF2/Rn, Rn = R1/3 as four of the filter's own 8.33 k segments
XOPR GATE VREF2 SRC PBIAS ENB VDD VSS opamp_ref
XM1 DRAIN GATE SRC VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=21.4u pd=21.4u  ; long for output resistance over the 0.2 V ramp
XRN1 SRC RN1 VSS rppd w=0.5u l=16.14u b=0 m=1
XRN2 RN1 RN2 VSS rppd w=0.5u l=16.14u b=0 m=1
XRN3 RN2 RN3 VSS rppd w=0.5u l=16.14u b=0 m=1
XRN4 RN3 VSS VSS rppd w=0.5u l=16.14u b=0 m=1

* STEERING
* M1 never stops: outside the window its current goes to a dump node of its own
XMSI VC INTP DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small junction on VC
XMSD DUMP INTB DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP DUMP DUMP VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; near VCM at 6.3 uA, typical

* RESET
* Sized at ss_cold, where the NMOS half barely conducts at 0.6 V. Half-size dummies on VC take back
* the channel charge of the release.
XMRSN VC RSTP VCM VSS sg13_lv_nmos w=24u l=1u ng=6 as=8.16p ad=8.16p ps=52u pd=52u  ; long, low threshold
XMRSP VC RSTB VCM VDD sg13_lv_pmos w=36u l=0.3u ng=6 as=12.24p ad=12.24p ps=76u pd=76u  ; 0.17 mV left after one clock, ss_cold
XMDN VC RSTB VC VSS sg13_lv_nmos w=12u l=1u ng=3 as=4.08p ad=4.08p ps=26u pd=26u  ; dummy
XMDPM VC RSTP VC VDD sg13_lv_pmos w=18u l=0.3u ng=3 as=6.12p ad=6.12p ps=38u pd=38u  ; dummy

.ends tuner
