* psrr: rejection of ripple on vdda at the outputs
* ------------------------------------------------------------------
* psrr.sp
* Supply rejection, common mode and differential
* ------------------------------------------------------------------

.include $ROOT/benches/listen_netlist.spice

rsrc   inp inn 100meg

* The fixture's reference mirror has its gate on a diode from a clean
* supply and its source on vdda, so the ripple sits across its V_SG and the
* 5 uA reference moves by about 25 uA/V (0.5 % per mV) at tt. The figures
* therefore include the amplifier's response to its own reference current
* following vdda, which is the harder case; with the reference current held
* ideal the common-mode figure at tt is near 70 dB at 10 kHz.

.control
set num_threads=1
op

* live operating point: input-pair tail above half its 20 uA
*@ let itail = abs(id(xdut.xcore.xfc.xmt))
echo "itail_ua = $&itail"
if itail < 10u
  echo "dead operating point, no figures"
  quit
end

* 10 mV of ripple on vdda, no input
alter @vdd[acmag] = 10m
ac dec 20 1k 10meg
let ripple = 10m
let cm = (v(outp) + v(outn)) / 2
let dm = v(outp) - v(outn)
let cm_db = db(ripple / mag(cm))
let dm_db = db(ripple / mag(dm))

* meas prints its own result line, so its names differ from the figures'
meas ac cm10k find cm_db at=10k
meas ac dm10k find dm_db at=10k
meas ac cm1m find cm_db at=1meg
meas ac dm1m find dm_db at=1meg
echo "psrr_cm_db = $&cm10k"
echo "psrr_dm_db = $&dm10k"
echo "psrr_cm_1m_db = $&cm1m"
echo "psrr_dm_1m_db = $&dm1m"
.endc
.end
