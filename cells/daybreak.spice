.subckt daybreak VIN VOUT VCM VREF1 VREF2 CLK PD LOCKED CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS
XANA VIN VOUT VCM VREF1 VREF2 CLK PD CLK_GATED TUNE_EN RAMP_INT RAMP_RST CMP_CLK CMP_OUT
+ MCODE0 MCODE1 MCODE2 MCODE3 MCODE4 CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS daybreak_analog
XLOGIC CLK_GATED PD CMP_OUT TUNE_EN RAMP_INT RAMP_RST CMP_CLK MCODE0 MCODE1 MCODE2 MCODE3 MCODE4
+ CODE0 CODE1 CODE2 CODE3 CODE4 LOCKED VDD VSS daybreak_logic

* CONTROL WIRING
XWCK CLK_GATED VSS cparasitic c=50f
XWEN TUNE_EN VSS cparasitic c=30f
XWIN RAMP_INT VSS cparasitic c=30f
XWRS RAMP_RST VSS cparasitic c=30f
XWCC CMP_CLK VSS cparasitic c=30f
XWCO CMP_OUT VSS cparasitic c=30f
XWS0 CODE0 VSS cparasitic c=60f
XWS1 CODE1 VSS cparasitic c=60f
XWS2 CODE2 VSS cparasitic c=60f
XWS3 CODE3 VSS cparasitic c=60f
XWS4 CODE4 VSS cparasitic c=60f
.ends daybreak
