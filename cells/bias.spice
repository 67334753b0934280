.subckt bias NBIAS PBIAS PD VDD VSS
* INPUT BUFFERS
XMPB1 PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB1 PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB2 PDI PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB2 PDI PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BETA MULTIPLIER
XMNA NC NC VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u            $ W/L 20, near weak inversion
XMNB ND NC NS VSS sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=170.88u pd=170.88u        $ K = 4
XMNS PBIAS PDB ND VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ short, blocks leakage of MB
XMP3 PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ PMOS unit
XMP4 NC PBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ PMOS unit
XR1 NS R1 VSS rppd w=0.5u l=5.2u b=0 m=1                                                        $ 11.4k in all, IU = 5 uA at tt
XR2 R1 R2 VSS rppd w=0.5u l=5.2u b=0 m=1
XR3 R2 R3 VSS rppd w=0.5u l=5.2u b=0 m=1
XR4 R3 VSS VSS rppd w=0.5u l=5.2u b=0 m=1

* NMOS UNIT
XMP5 NBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ PMOS unit
XMN1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ NMOS unit

* POWER-DOWN CLAMPS
XMNPD1 NBIAS PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNPD2 NC PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPD PBIAS PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* START-UP
* XB is held low by its capacitor after PD release or a supply ramp, so MPSU injects into NC
* until the running core charges XB to VDD through MPX. No current flows once XB is high.
XMNX XB PDI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ minimum, leaks little when on
XCX XB VSS cap_cmim w=8u l=8u                                                                   $ 0.1 pF memory
XMPX XB PBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ PMOS unit, senses the core
XMPSU SU XB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPEN NC PDI SU VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
