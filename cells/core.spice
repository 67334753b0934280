.subckt core VCM VREF1 VREF2 TUNE_EN RAMP_INT RAMP_RST CMP_CLK CMP_OUT MCODE0 MCODE1 MCODE2 MCODE3 MCODE4
+ SCODE0 SCODE1 SCODE2 SCODE3 SCODE4 O1 VG1 NBIAS PBIAS VC VDD VSS

* TUNER
XTUNE VC VREF2 VCM RAMP_INT RAMP_RST TUNE_EN PBIAS VDD VSS tuner
XMAST VC MCODE0 MCODE1 MCODE2 MCODE3 MCODE4 VDD VSS master_bank
XCMP VC VREF1 CMP_CLK TUNE_EN RAMP_INT CMP_OUT NBIAS PBIAS VDD VSS comparator
XCREF1 VREF1 VSS cap_cmim w=70.7u l=70.7u                $ 15.2 pF with XCREF2, so the kickback through the preamplifier does not depend on VREF1's source
XCREF2 VREF1 VSS cap_cmim w=70.7u l=70.7u                $ two units, the kit's largest MIM is 5625 um2

* FIRST INTEGRATOR BANK
* Drawn interleaved with the master in one common-centroid array
XB1 O1 VG1 VCM SCODE0 SCODE1 SCODE2 SCODE3 SCODE4 VDD VSS cap_bank
.ends core
