* ------------------------------------------------------------------
* tia.spice
* Analog TIA: bias, core and feedback networks
* ------------------------------------------------------------------

.subckt tia vdda vssa inp inn outp outn vcm ibias bias_en startup gain_lo

xbias vdda vssa ibias bias_en startup en enb hold holdb vbp vbpc vbnc vbn vbcm vrab vbea
+ tia_bias

xcore vdda vssa inp inn outp outn vcm vbp vbpc vbnc vbn vbcm vrab vbea en enb hold holdb
+ tia_core

* feedback: each input to the opposite output
xfbp inp outn vssa gain_lo tia_fbnet
xfbn inn outp vssa gain_lo tia_fbnet

.ends tia
