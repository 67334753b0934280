.subckt opamp_ref OUT INP INN PBIAS PD VDD VSS

* POWER-DOWN BUFFER
XMPD1 PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND1 PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD2 PDI PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND2 PDI PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT STAGE
XM5 TAIL PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u            $ 2 units, 10 uA
XM1 N1 INN TAIL VDD sg13_lv_pmos w=128u l=2u ng=16 as=43.52p ad=43.52p ps=266.9u pd=266.9u    $ 256 um2; at 128 um2 the pair drew 0.1% of ramp current sigma
XM2 N2 INP TAIL VDD sg13_lv_pmos w=128u l=2u ng=16 as=43.52p ad=43.52p ps=266.9u pd=266.9u
XM3 N1 N1 VSS VSS sg13_lv_nmos w=17u l=17u ng=2 as=5.78p ad=5.78p ps=35.36u pd=35.36u          $ 289 um2, same W/L as before so M6 stays matched; at 144 um2 it drew 0.11%
XM4 N2 N1 VSS VSS sg13_lv_nmos w=17u l=17u ng=2 as=5.78p ad=5.78p ps=35.36u pd=35.36u

* OUTPUT STAGE
XM6 OUT N2 VSS VSS sg13_lv_nmos w=19u l=4u ng=4 as=6.46p ad=6.46p ps=40.72u pd=40.72u          $ short for a small load on N2; W set for near-zero systematic offset over corners
XM7 OUT PBIAS VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u            $ 4 units, 20 uA

* COMPENSATION
XRZ N2 NZ VSS rppd w=0.5u l=9.3u b=0 m=1           $ 5 k, about 1/gm of M6
XCC NZ OUT cap_cmim w=70u l=70u                    $ 7.4 pF, for the slower mirror pole of the 289 um2 mirror

* POWER-DOWN CLAMPS
XMS1 N1 PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 N2 PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 OUT PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
