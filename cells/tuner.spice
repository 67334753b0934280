.subckt tuner VC VREF2 VCM RAMP_INT RAMP_RST TUNE_EN PBIAS VDD VSS

* INPUT BUFFERS
XMEN1 ENB TUNE_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEP1 ENB TUNE_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN1 INTB RAMP_INT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; window edges sharp under about 0.3 pF of drawn wire a net
XMIP1 INTB RAMP_INT VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMIN2 INTP INTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP2 INTP INTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMRN1 RSTB RAMP_RST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRP1 RSTB RAMP_RST VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMRN2 RSTP RSTB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u  ; about 0.4 pF of reset gates and 0.3 pF of wire
XMRP2 RSTP RSTB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* V-I CONVERTER
* I = VREF2/Rn, Rn = R1/3 as four strings of sixteen 8.33 k segments in parallel. One string of four
* segments drew 0.37% sigma (kit rppd mismatch, 0.73% a segment), twice the Rn:R1 budget; sixteen times
* the area brings Rn to 0.09%.
XOPR GATE VREF2 SRC PBIAS ENB VDD VSS opamp_ref
XM1 DRAIN GATE SRC VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=21.4u pd=21.4u  ; long for output resistance over the 0.2 V ramp
XRNA1 SRC RNA1 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA2 RNA1 RNA2 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA3 RNA2 RNA3 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA4 RNA3 RNA4 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA5 RNA4 RNA5 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA6 RNA5 RNA6 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA7 RNA6 RNA7 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA8 RNA7 RNA8 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA9 RNA8 RNA9 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA10 RNA9 RNA10 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA11 RNA10 RNA11 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA12 RNA11 RNA12 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA13 RNA12 RNA13 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA14 RNA13 RNA14 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA15 RNA14 RNA15 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNA16 RNA15 VSS VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB1 SRC RNB1 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB2 RNB1 RNB2 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB3 RNB2 RNB3 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB4 RNB3 RNB4 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB5 RNB4 RNB5 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB6 RNB5 RNB6 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB7 RNB6 RNB7 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB8 RNB7 RNB8 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB9 RNB8 RNB9 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB10 RNB9 RNB10 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB11 RNB10 RNB11 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB12 RNB11 RNB12 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB13 RNB12 RNB13 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB14 RNB13 RNB14 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB15 RNB14 RNB15 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNB16 RNB15 VSS VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC1 SRC RNC1 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC2 RNC1 RNC2 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC3 RNC2 RNC3 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC4 RNC3 RNC4 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC5 RNC4 RNC5 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC6 RNC5 RNC6 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC7 RNC6 RNC7 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC8 RNC7 RNC8 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC9 RNC8 RNC9 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC10 RNC9 RNC10 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC11 RNC10 RNC11 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC12 RNC11 RNC12 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC13 RNC12 RNC13 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC14 RNC13 RNC14 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC15 RNC14 RNC15 VSS rppd w=0.5u l=16.14u b=0 m=1
XRNC16 RNC15 VSS VSS rppd w=0.5u l=16.14u b=0 m=1
XRND1 SRC RND1 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND2 RND1 RND2 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND3 RND2 RND3 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND4 RND3 RND4 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND5 RND4 RND5 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND6 RND5 RND6 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND7 RND6 RND7 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND8 RND7 RND8 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND9 RND8 RND9 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND10 RND9 RND10 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND11 RND10 RND11 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND12 RND11 RND12 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND13 RND12 RND13 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND14 RND13 RND14 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND15 RND14 RND15 VSS rppd w=0.5u l=16.14u b=0 m=1
XRND16 RND15 VSS VSS rppd w=0.5u l=16.14u b=0 m=1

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
