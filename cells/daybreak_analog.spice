.subckt daybreak_analog VIN VOUT VCM VREF1 VREF2 CLK PD CLK_GATED TUNE_EN RAMP_INT RAMP_RST CMP_CLK CMP_OUT
+ MCODE0 MCODE1 MCODE2 MCODE3 MCODE4 SCODE0 SCODE1 SCODE2 SCODE3 SCODE4 VDD VSS

XBIAS NBIAS PBIAS PD VDD VSS bias
XGATE CLK PD CLK_GATED VDD VSS clock_gate
* VC is the core's test port, left open here
XCORE VCM VREF1 VREF2 TUNE_EN RAMP_INT RAMP_RST CMP_CLK CMP_OUT MCODE0 MCODE1 MCODE2 MCODE3 MCODE4
+ SCODE0 SCODE1 SCODE2 SCODE3 SCODE4 O1 VG1 NBIAS PBIAS VC VDD VSS core
XFILT VIN VOUT O1 VG1 VCM SCODE0 SCODE1 SCODE2 SCODE3 SCODE4 NBIAS PD VDD VSS leapfrog

* WIRING
XWNB NBIAS VSS cparasitic c=200f
XWPB PBIAS VSS cparasitic c=100f
.ends daybreak_analog
