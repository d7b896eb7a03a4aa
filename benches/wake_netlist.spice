* ------------------------------------------------------------------
* wake_netlist.spice
* Macro with its sequencer, clock, enable and input
* ------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/tia_bias.spice
.include $ROOT/build/xschem/tia_fbnet.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/tia_seq.spice
.include $ROOT/spice/tia_macro.spice

vdd   vdda 0 {vdd}
vdig  vccd 0 {vccd}
xmac  vdda 0 vccd 0 inp inn outp outn vcm ibias clk rst_n enable gain_lo ready tia_macro
xfix  vdda inp inn outp outn vcm ibias tia_fixture

* 2 MHz clock (held low when clock_runs is 0) and the logic inputs, 1 ns edges through 100 ohm
vclk   clksrc 0 pulse(0 {vccd * clock_runs} 250n 1n 1n 249n 500n)
rclk   clksrc clk 100
vrst   rstsrc 0 pwl(0 0 100n 0 101n {vccd})
rrst   rstsrc rst_n 100
venab  ensrc 0 pwl(0 0 {t_on} 0 {t_on + 1n} {vccd} {t_off} {vccd} {t_off + 1n} 0
+ {t_again} 0 {t_again + 1n} {vccd})
renab  ensrc enable 100

* gain_lo at the deck's level (0 or 1), raised to vccd from t_lo to t_hi
vgain  gainsrc 0 pwl(0 {gain_lo * vccd} {t_lo} {gain_lo * vccd} {t_lo + 1n} {vccd}
+ {t_hi} {vccd} {t_hi + 1n} {gain_lo * vccd})
rgain  gainsrc gain_lo 100

* mixer current: a DC part from the start, then an optional tone
iin  inn inp dc {idc} sin({idc} {tone} 50k {t_tone})
rsrc inp inn 100meg
