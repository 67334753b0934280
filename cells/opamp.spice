.subckt opamp OUT INP INN NBIAS PD VDD VSS

* POWER-DOWN BUFFER
XMPD1 PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND1 PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD2 PDI PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND2 PDI PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT STAGE
XM5 TAILS NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u         $ 4 units, 20 uA
XMS4 TAIL PDB TAILS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ blocks tail leakage in power-down
XM1 N1 INN TAIL VSS sg13_lv_nmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u           $ 80 um2 for offset and flicker
XM2 N2 INP TAIL VSS sg13_lv_nmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XM3 N1 N1 VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u         $ 16 um2 for offset, low VSG
XM4 N2 N1 VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u

* OUTPUT STAGE
XMS5 VS6 PDI VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u        $ header, narrow so that M6 leaks little in power-down
XM6 OUT N2 VS6 VDD sg13_lv_pmos w=256u l=0.5u ng=32 as=87.04p ad=87.04p ps=533.76u pd=533.76u    $ 8 x M4, weak inversion for gm
XM7 OUT NBIAS VSS VSS sg13_lv_nmos w=15u l=1u ng=15 as=5.1p ad=5.1p ps=40.2u pd=40.2u            $ 15 units, 75 uA

* COMPENSATION
XRZ N2 NZ VSS rppd w=0.5u l=6u b=0 m=1             $ 3.3 k, gm1 x Rz stays well below 1
XCC NZ OUT cap_cmim w=31u l=31u                    $ 1.45 pF
XCW1 N2 VSS cparasitic c=10f
XCW2 OUT VSS cparasitic c=20f

* POWER-DOWN CLAMPS
XMS1 N1 PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 N2 PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 OUT PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
