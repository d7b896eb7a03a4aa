* ------------------------------------------------------------------
* listen_netlist.spice
* Analog TIA enabled and listening, in its fixture
* ------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/tia_bias.spice
.include $ROOT/build/xschem/tia_fbnet.spice
.include $ROOT/spice/tia.spice

vdd    vdda 0 {vdd}
vbias  bias_en 0 {vccd}
vstart startup 0 0
xdut   vdda 0 inp inn outp outn vcm ibias bias_en startup tia
xfix   vdda inp inn outp outn vcm ibias tia_fixture
