* ------------------------------------------------------------------
* model_harness.spice
* Bias block and core without feedback, for the model
* ------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/tia_bias.spice

vdd    vdda 0 {vdd}
vbias  bias_en 0 {vccd}
vstart startup 0 0
xref   vdda ibias bias_reference
xbias  vdda 0 ibias bias_en startup en enb hold holdb vbp vbpc vbnc vbn vbcm vrab vbea tia_bias
xcore  vdda 0 inp inn outp outn vcm vbp vbpc vbnc vbn vbcm vrab vbea en enb hold holdb tia_core

* common-mode reference as in the fixture
vvcm   vcmsrc 0 0.6
rvcm   vcmsrc vcm 1k
