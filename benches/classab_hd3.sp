* classab_hd3: open-loop HD3 of one class-AB stage at 33 uA peak
* ------------------------------------------------------------------
* classab_hd3.sp
* Open-loop distortion of one output stage
* ------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/tia_bias.spice

* The stage alone is taken from its schematic, since the drawn core holds
* both stages and cannot be cut between them.
.include $ROOT/build/xschem/tia_classab.spice

.param drive=10m

vdd    vdda 0 {vdd}
vbias  bias_en 0 {vccd}
vstart startup 0 0
xref   vdda ibias bias_reference
xbias  vdda 0 ibias bias_en startup en enb hold holdb vbp vbpc vbnc vbn vbcm vrab vbea tia_bias
xab    vdda 0 a out vrab vbea en enb hold holdb tia_classab

* load of one side: half the differential resistor to the common mode, C_L of 8 pF
vvcm vcm 0 0.6
rl   out vcm 10k
cl   out 0 8p

* The input rides on vrab plus a DC servo that the operating point closes,
* so the output rests at vcm; the servo is frozen for the transient.
gint 0 nint out vcm 1u
cint nint 0 1u
eoff x vrab nint 0 1
vsig a x dc 0 ac 1 sin(0 {drive} 50k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let vout = v(out)
echo "out_dc = $&vout"

* input amplitude for 0.33 V peak, which is 33 uA in the 10 kohm load
ac lin 1 50k 50k
let gain = abs(v(out))
let peak = 0.33 / gain
echo "stage_gain = $&gain"
alterparam drive = $&peak
reset
tran 20n 100u 0 20n
let iload = (v(out) - 0.6) / 10k
wrdata hd3.dat iload
.endc
.end
