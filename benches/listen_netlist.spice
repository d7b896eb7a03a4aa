* ------------------------------------------------------------------
* listen_netlist.spice
* Analog TIA enabled and listening, in its fixture
* ------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/tia_bias.spice
.include $ROOT/build/xschem/tia_fbnet.spice
.include $ROOT/spice/tia.spice

* gain mode: 0 for 80 kohm, 1 for 20 kohm; a row's at = {gain_lo = 1} overrides the default
.param gain_lo=0

vdd    vdda 0 {vdd}
vbias  bias_en 0 {vccd}
vstart startup 0 0
vgain  gain_lo 0 {gain_lo * vccd}
xdut   vdda 0 inp inn outp outn vcm ibias bias_en startup gain_lo tia
xfix   vdda inp inn outp outn vcm ibias tia_fixture
