.subckt comparator INP INN CLK EN EQ OUT NBIAS PBIAS VDD VSS
* INPUT BUFFERS
XMPI1 CLKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNI1 CLKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPI2 CLKI CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNI2 CLKI CLKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPI3 ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNI3 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPI4 ENI ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNI4 ENI ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LATCH CLOCK
XMPC1 CLKA CLKI VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPC2 CLKA ENI VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNC1 CLKA CLKI CN VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNC2 CN ENI VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPC3 CLKC CLKA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ fan-out four into the CLKN driver
XMNC3 CLKC CLKA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC4 CLKN CLKC VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u              $ drives the latch tail and resets, one finger each side of the axis
XMNC4 CLKN CLKC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* PREAMPLIFIER
XMPEN TS ENB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u              $ enable, long to cut leakage
XMPT TAIL PBIAS TS VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u              $ two PMOS units, 10 uA at tt
XMNT TAIL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 OM INP TAIL VDD sg13_lv_pmos w=40u l=1.25u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u          $ 50 um2, 0.44 mV pair sigma, well at VDD against kickback
XMP2 OP INN TAIL VDD sg13_lv_pmos w=40u l=1.25u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XRP1 OP RP1 VSS rppd w=1u l=30u b=0 m=1                                                                 $ gain 8 to 12, OP below 0.48 V keeps the latch pair on at ss_cold
XRP2 RP1 RP2 VSS rppd w=1u l=30u b=0 m=1
XRP3 RP2 RP3 VSS rppd w=1u l=30u b=0 m=1
XRP4 RP3 RP4 VSS rppd w=1u l=30u b=0 m=1
XRP5 RP4 RP5 VSS rppd w=1u l=30u b=0 m=1
XRP6 RP5 RP6 VSS rppd w=1u l=30u b=0 m=1
XRP7 RP6 RP7 VSS rppd w=1u l=30u b=0 m=1
XRP8 RP7 RP8 VSS rppd w=1u l=30u b=0 m=1
XRP9 RP8 RP9 VSS rppd w=1u l=30u b=0 m=1
XRP10 RP9 RP10 VSS rppd w=1u l=30u b=0 m=1
XRP11 RP10 RP11 VSS rppd w=1u l=30u b=0 m=1
XRP12 RP11 RP12 VSS rppd w=1u l=30u b=0 m=1
XRP13 RP12 RP13 VSS rppd w=1u l=30u b=0 m=1
XRP14 RP13 VSS VSS rppd w=1u l=30u b=0 m=1
XRM1 OM RM1 VSS rppd w=1u l=30u b=0 m=1                                                                 $ gain 8 to 12, OP below 0.48 V keeps the latch pair on at ss_cold
XRM2 RM1 RM2 VSS rppd w=1u l=30u b=0 m=1
XRM3 RM2 RM3 VSS rppd w=1u l=30u b=0 m=1
XRM4 RM3 RM4 VSS rppd w=1u l=30u b=0 m=1
XRM5 RM4 RM5 VSS rppd w=1u l=30u b=0 m=1
XRM6 RM5 RM6 VSS rppd w=1u l=30u b=0 m=1
XRM7 RM6 RM7 VSS rppd w=1u l=30u b=0 m=1
XRM8 RM7 RM8 VSS rppd w=1u l=30u b=0 m=1
XRM9 RM8 RM9 VSS rppd w=1u l=30u b=0 m=1
XRM10 RM9 RM10 VSS rppd w=1u l=30u b=0 m=1
XRM11 RM10 RM11 VSS rppd w=1u l=30u b=0 m=1
XRM12 RM11 RM12 VSS rppd w=1u l=30u b=0 m=1
XRM13 RM12 RM13 VSS rppd w=1u l=30u b=0 m=1
XRM14 RM13 VSS VSS rppd w=1u l=30u b=0 m=1

* OUTPUT EQUALIZER
* OP and OM are shorted while the ramp runs and released when it stops. The loads and the latch pair set a
* time constant near 20 ns, so a free-running preamplifier still lags the ramp by millivolts at the strobe.
XMNE1 OP EQ OM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ a few kohm against 2 x 130 kohm of load at ss_cold
XMNE2 OM EQ OP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ mirror of XMNE1, so the release injects common mode only

* STRONGARM LATCH
XMPL0 LS CLKN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u             $ sized with the larger pair
XMPL1 DP OP LS VDD sg13_lv_pmos w=16u l=1u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u                   $ 16 um2, offset divided by the preamplifier gain
XMPL2 DM OM LS VDD sg13_lv_pmos w=16u l=1u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u
XMPL3 XP XM DP VDD sg13_lv_pmos w=8u l=0.26u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u                 $ 2 um2 cross-coupled pairs, 0.26 um long keeps regeneration fast
XMPL4 XM XP DM VDD sg13_lv_pmos w=8u l=0.26u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XMNL3 XP XM VSS VSS sg13_lv_nmos w=4u l=0.26u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMNL4 XM XP VSS VSS sg13_lv_nmos w=4u l=0.26u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMNR1 XP CLKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR2 XM CLKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR3 DP CLKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR4 DM CLKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR LATCH
XMPS1 XPB XP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNS1 XPB XP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPS2 XMB XM VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNS2 XMB XM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPQ1 Q XMB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPQ2 Q QB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNQ1 Q XMB Q1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNQ2 Q1 QB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPQ3 QB XPB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPQ4 QB Q VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPQ5 QB ENI VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNQ3 QB XPB Q2 VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMNQ4 Q2 Q Q3 VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMNQ5 Q3 ENI VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* OUTPUT
XMPO OUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNO OUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
