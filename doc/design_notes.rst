.. ------------------------------------------------------------------
.. design_notes.rst
.. Design failures met, with cause and fix
.. ------------------------------------------------------------------

==================================
gainwake-tia design notes
==================================

Each note records a failure met while the transistor-level circuit was built
and drawn, or while its benches and scripts were written, with its cause and
the fix. Every figure comes from a transistor-level
simulation at the corner named. Notes 1 to 4 come from development decks in
plain SPICE, with ideal bias references, run before the leaf cells were drawn
in xschem; those decks are not kept. The other notes come from
``signoff sim signoff/tia.toml BENCH --corner CORNER`` (or the whole
``signoff run``) on the schematics of the time, with the bench named in the
note.

1. THD far above the limit with 2 uA error amplifiers
=====================================================

The first class-AB stage used 1 uA a side in each error amplifier and 100 kohm
from each error amplifier output to its replica gate. At tt and 1 Vppd the THD
was -18 dB (HD3 -21 dB). The error amplifier can move the output device gate
by only the tail current times R/2, which was 0.1 V, so MP and MN stopped near
30 uA and 38 uA. The folded-cascode output then swung from 0.07 V to 0.85 V
and the inputs lost their virtual ground. The tails were raised to 4 uA
(0.2 V of gate drive, gain about 2) with the replicas rescaled to keep Iq by
ratio. The THD became -84 dB at tt. A DC sweep of `a` with the output held at
0.6 V (the classab_hd3 deck with a source on `out`, run by hand) later showed
each stage sourcing 50 to 93 uA and sinking 118 to 239 uA over the three
corners, with the 85 kohm resistors of note 9.

2. Model parameter failure on narrow output fingers
===================================================

An nfet_01v8 drawn as 12 fingers of 0.5 um at L = 0.5 um stopped ngspice with
"Dsub is negative" and "Pclm is not positive" in the BSIM4 parameter check,
because that width and length fall outside a valid model bin. Every output
device and replica now uses 1 um fingers.

3. Quiescent current 36 % low
=============================

With the MP replica drawn as one 1 um finger against 12 um in one finger, and
the MN replica 0.5 um wide, Iq came out at 7.7 uA instead of 12 uA. The
narrow-width effect and the different drain voltages of replica and output
device both upset the ratio. Replicas and output devices now share the same
1 um finger, and Iq is 11.5 uA at tt.

4. Output common mode 28 mV above vcm
=====================================

The degenerated CMFB pair has a transconductance of about 44 uS into each
folding node, so any mismatch between the sink current it is designed to set
and the current the folding node needs appears as a static common-mode error.
At tt the balance point called for 10.4 uA against the 10.9 uA set by a 3.3 um
diode. The CMFB diode was widened to 3.5 um, and the error fell to 11 mV at tt
and 17 mV at ss, -40 C (with ideal bias references).

5. Loop-gain sweeps started too high
====================================

Broken at the amplifier inputs or on the cmfb net, the return ratio already
turns through the amplifier's dominant pole below 1 kHz, so a sweep from
1 kHz began with 76 degrees of lag and the margin script refused it. Every
stability sweep now starts at 0.1 Hz, with 100 points a decade.

6. Open-loop right-half-plane pole with the CMFB broken
=======================================================

Broken on the cmfb net, the return ratio is negative at DC (-417). With the
CMFB open, a rise of the output common mode lifts both inputs through the
feedback resistors, the input-pair tail loses current through its finite
output resistance, the folding nodes pull the FC outputs down and the
class-AB stages lift the outputs further. That path is positive and has a DC
gain above one, so the broken circuit has a right-half-plane pole. The closed
circuit is stable because the CMFB path is about a hundred times stronger.
The output breaks show a related phase lead of more than 180 degrees below
1 MHz. Margins are therefore read as the angle between T and -1 at each 0 dB
crossing, the gain margin only where ``|T| < 1``, and stability itself is shown by
the step transient of the same bench.

7. Fixed sink short of its saturation margin
============================================

With the cascode gate held at a fixed 0.95 V in the first runs, the folding
nodes sat at 0.25 V at tt and 0.20 V at ss, -40 C, while the 4 uA fixed sink
(W = 5 um, L = 8 um) needs 0.21 V of V_DSAT. The headroom bench read 45.5 mV
at tt against the 50 mV row. The bias block's cascode reference now tracks the
sinks, so that the folding nodes sit 0.25 to 0.35 V above vssa at every
corner.

8. CMFB tail out of saturation at ss, -40 C
===========================================

With the real bias block the headroom bench read 30 mV at ss, 1.62 V, -40 C,
on the CMFB tail. The CMFB pair sits at 0.6 V of gate, its LVT devices had
their bodies on vdda, and 45 mV drops across each degeneration resistor, so
the tail node rose to about 1.39 V. Each pair device now has its body on its
own source and twice the width (20 um). The smallest margin is now 118 mV at
ss, 102 mV at tt and 81 mV at ff.

9. Local loop of the output stage near 50 degrees at ss, -40 C
==============================================================

In the stability bench, broken at the output wire, the loop through Cc around each class-AB stage
crossed 0 dB at 29.5 MHz at ss, -40 C with 52 degrees, because the error
amplifiers' gate poles (100 kohm against about 50 fF) sit close to that
crossover. The resistors were cut to 85 kohm, which lowers the error
amplifier gain to about 1.7 and raises the gate poles. The margin became
58 degrees at ss and 68 degrees at tt, while the open-loop HD3 at 33 uA peak
fell from -66 dB to -48 dB at tt and is -40 dB at ff. At 75 kohm the margin
reached 62 degrees but the HD3 at ff fell to -36 dB, too close to its
-32 dB row.

10. Output-stage Iq set by the draw, and the local loop's margin
================================================================

At ss, -40 C the Iq of the four output devices spanned 6.8 to 21.1 uA over
30 mismatch samples (``signoff sim signoff/tia.toml offset --corner
ss_cold``), with a sigma of 2.6 uA. The replica diodes XP3/XP4 and XN7/XN8
were 1 um^2 each. Their mismatch moves the error amplifier's output through
its 85 kohm resistor, so it reaches Iq about 2.5 times harder than a plain
mirror error would. Three sizings were run at ss, -40 C with the same seed:

- Replicas and the EA_N mirrors XN3 to XN6 at 8 x 2 um (16 um^2) with the
  error-amplifier pairs at 16 x 2 um gave a sigma of 1.0 uA, but the
  differential phase margin at the output break fell from 58 to 26 degrees
  and the gain margin to 4.9 dB, because the replicas' gate capacitance
  sits on the mirror nodes inside the local loop through Cc.
- Replicas at 6 x 1.5 um (9 um^2) and mirrors at 4 x 1 um gave 8.3 to
  15.4 uA with a sigma of 1.3 uA and a margin of 55.4 degrees.
- The same with the error-amplifier pairs at 12 x 1.5 um gained only
  0.06 uA of sigma and cost another 5 degrees.

The second sizing was kept, with the replicas' W/L of 4 giving the same
ratio of 6 to MP and MN. The Iq rows now run at every corner, and
``make mismatch-records`` runs a second seed and 100 samples at ss, -40 C
and writes them to the gainwake-tia mismatch records.

11. vbpc sink out of saturation at ss, -40 C
============================================

The headroom bench, extended to the bias block, read 8 mV on the vbpc sink
XM36 at ss, 1.62 V, -40 C. vbpc sat 53 mV above vssa there, because the
standard-threshold replica XM35 needs 1.2 V of V_SG with its body on vdda
and its source 0.36 V below it. The FC pMOS cascodes XMPC1/XMPC2 and their
replica XM35 are now LVT devices of the same size. vbpc rose by about
0.35 V, the XM36 margin became 393 mV at ss, -40 C, and the loads MP1/MP2
gained 70 mV of margin because replica and cascodes track again.

12. Drop across the hold switches
=================================

While `hold` is high, the input pair is steered by the 5 uA input and pushes
current through the switches that tie each `a` to `vrab`. With the first
switches (nMOS 1 um, pMOS 2 um at L 0.15) the drop at the end of `hold`
was 7.6 to 22 mV at tt and at ff, 85 C. Both switches are now four times
wider. With the final sizes the drop at the end of `hold` is 2 to 7 mV at
tt and at ff, 85 C, on the schematic and on the extracted core. At ss,
1.62 V, -40 C one side still sits 54 mV (extracted core) to 60 mV
(schematic) from `vrab` when `hold` falls, because both switches are near
their thresholds with `vrab` in mid-supply. The wake-up rows (``wake``,
``wake_rail``, ``wake_abort`` and ``wake_mismatch``) settle within 4.7 us at
every corner, against 10 us, so the drop left costs no row. The figures
come from the ``wake`` deck run by hand with `a` and `vrab` saved, at each
corner.

13. Local-loop margin lost in the drawn core
============================================

With the core extracted, the differential phase margin at the output break
fell from 55.7 degrees on the schematic to 44.9 degrees at ss, -40 C
(``signoff sim signoff/tia.toml stability``). Removing the extracted
capacitance of single nets from a copy of the netlist, run by hand at ss,
-40 C, showed where it went: about 20 fF of wiring on each error-amplifier
output (gp, gn) cost 8 degrees, and as much on the mirror nodes (r3, r7,
d3, d4) 5 degrees. Twice the track pitch inside the class-AB stage changed
nothing, since most of that capacitance is to the rails. The fixes tried on
the extracted netlist at ss, -40 C:

- 70 or 65 kohm in place of 85 kohm gave 53.0 and 55.9 degrees, but the
  stage's open-loop HD3 at ff, 85 C became -30.6 and -29.2 dB against the
  -32 dB row.
- Error-amplifier pairs at W/L 1 (3 x 3 um) gave 55.8 degrees, but their
  V_GS pushed the error-amplifier tails out of saturation (17 mV at ff,
  85 C) and the pairs themselves to 22 mV at ss, -40 C.
- Pairs at W/L 2 (4 x 2 um), Rz of 1.5 squares and 80 kohm gave 55.1
  degrees on the first extraction and 52.6 degrees on the redrawn stage,
  with the HD3 row at -33.5 dB and every saturation margin above 59 mV.
  The vrab replica M42 and the helper M49 follow the pairs' density.

The third set was kept. It leaves 2.6 degrees to the row at ss, -40 C.
With the lower error-amplifier gain, the replicas' longer L moves the
balance of `a` against `vrab` further, and the nominal Iq rose from 12 to
about 17 uA at tt (14 to 18 uA over the corners). The Iq rows keep 10.7 to
20.9 uA over every sample and corner, and the active power is 219 uW at tt.

14. Device sizes outside the model ranges
=========================================

Sign-off runs ngspice with the model-parameter check off. Run by hand with
the check on, the operating point failed at every corner: an nfet_01v8 of
6 x 1 um at L 1.5 (the MN replica of note 10) gets a negative Pclm from the
kit's binned parameters, and so did the pfet_01v8 EA_N mirrors of
4 x 1 um at L 1 at ss, -40 C, and the vrab helper at W/L 1.2. The
replicas are now 2 x 3 um fingers, the mirrors 2 x 2 um, and the helper
one finger. ``tests/test_model_ranges.py`` takes the operating point of the
whole TIA at every corner with the check on, on the schematic and on the
extracted core, and shows on a planted size that it catches the failure.

15. Output common mode 90 mV low with the drawn sink fingers
============================================================

The headroom bench on the extracted core read 17 mV on the CMFB pair M1 at
ff, 85 C, where the schematic read 79 mV. The schematic had drawn one wide
finger where the layout has several (the CMFB sinks as 4 x 3 um, for
example), and the narrow fingers carry less current at the same gate
voltage. The CMFB then steered 4.0 uA into its diode against 1.9 uA in the
other branch, and the output common mode sat at 0.51 V instead of 0.6 V,
which took the pair's drain to within 17 mV of saturation. Every finger
count in the schematics now follows the layout, which reproduced the
failure, and the CMFB diodes M3/M4 were narrowed from 3.5 to 2.6 um. The
output common mode is now 0.600 to 0.610 V at the three corners and the
pair keeps 100 mV.

16. Device probes on the extracted core
=======================================

Sign-off renumbers the devices of an extracted netlist and splits each into
its drawn units, so the probes `@m.xdut.xcore.xfc.xmt...[id]` of the
liveness checks, the Iq and headroom rows and the wake-up bias ratio found
nothing. ngspice's ``show`` lists every device but cuts names at 21
characters, which leaves the units of the extracted core ambiguous. The
benches that read devices now run through ``scripts/probes.py``, which
finds each schematic device's units by model and nets, sums their
currents and takes the worst margin.

17. Layout slips met while drawing
==================================

- Magic's generator draws a long res_high_po as a snake that extracts as one
  bent resistor of L = 217.01 um for 220 um, 1.4 % short, and LVS refused
  it. The CMFB's averaging resistors are drawn as ten straight 22 um
  segments in series.
- After the class-AB sizes changed, met2 drops of different nets met in
  the stage's channel. The device rows now start right of the pin columns,
  the pMOS row is shifted 0.6 um against the nMOS row, and the script
  reports any two drops of different nets that come closer than a via pad.
- In the core, the class-AB `hold` pins lie 1 um from the CMFB's `outp` and
  `outn` pins, so the outp and outn tracks run below hold and holdb, where
  no drop crosses a drop of another net.

18. Ready time printed in seconds by the function bench
=======================================================

The ``function`` deck printed ``ready_us`` as the absolute time of the
ready edge in seconds (9.25e-06) and found that edge at a fixed 0.9 V.
No row read it, so nothing failed. The deck now takes the edge and the
enable edge at half of ``vccd`` and prints their difference in
microseconds (8.25 us at ss, 1.62 V, -40 C). The wake-up benches take the
same figure from ``scripts/settle.py``, which holds row ``ready_time``.

19. Unknown outputs counted on known zeros in the reset test
============================================================

The first reset test counted every sample as unknown, because Icarus 13
returned 1 from ``$isunknown`` applied to a concatenation of three known
zeros. The test now reduces the outputs with an XOR into one vector and
compares that with X, which Icarus evaluates correctly. The RTL with its
asynchronous clear removed still shows 225 or more unknown samples.

20. OpenROAD crash when counting fanout violations
==================================================

In a fresh OpenROAD 26Q2 session, ``sta::max_fanout_violation_count``
ended with signal 11. ``flow/report.tcl`` runs ``report_check_types
-max_slew -max_capacitance -max_fanout -violators`` first, after which the
count returns.

21. Hold buffers from a shared clock uncertainty
================================================

One clock uncertainty of 1 ns also applied to hold, and the flow inserted
about 30 delay cells, some in front of the outputs. The SDC now gives
1.0 ns for setup and 0.05 ns for hold. Six repair buffers remain, and the
hold slack is 0.152 ns at the fast corner with the 5 % derate.

22. Short output states missed by sampled counts
================================================

The testbench first counted output events at its comparison points, every
250 ns, and missed states shorter than that, such as ``bias_en`` cleared
100 ns after it rose. That gave false coverage misses. Events are now
counted on the output edges, and the end of ``startup`` is judged 0.1 ns
after its fall, because a clear drops ``bias_en`` and ``startup``
together.

23. Slow DC sweeps of the class-AB stage under sign-off's settings
==================================================================

Sign-off runs ngspice with ``ngbehavior=hsa``. Under it, a two-dimensional
DC sweep of the class-AB stage for the model needed gmin stepping at
nearly every point and took 4 to 8 minutes a corner. The model's block
bench takes the same curves from a slow transient ramp instead (1.2 V in
480 us, about 16 nA through Cc), which takes about 10 s. The same
settings also move the operating point slightly (0.6055 V against
0.6060 V at the output), so a deck that the model runs by hand sets
``SPICE_USERINIT_DIR`` to the folder of sign-off's own ``.spiceinit``.

24. A model row that could not see the amplifier
================================================

The model's bandwidth row compared a figure that the feedback network and
the mixer capacitance set almost alone, so a model with half the
first-stage transconductance still passed it (design review, DR18). The
model bench now also compares the closed-loop transimpedance at 2 MHz, five
times above the feedback pole, where the loop gain of the amplifier sets
it. The model fitted by ``signoff sim signoff/tia.toml model --corner tt``
at commit a2b6a46 (extracted core) gives 82.10 dBohm there, and the
transistors' curve in the same run gives 82.10 dBohm, an error of 0.02 %.
Its own elements, changed one at a time in that run's ``model_fit.json`` and
evaluated with ``model.tia.transimpedance`` against the same curve, move
the figure as below, so halving gm1 or gm2 fails the 10 % row
``model_tz_2m``. The test ``test_halved_transconductance_moves_the_2mhz_transimpedance``
keeps the same check on the typical elements.

.. list-table::
   :header-rows: 1

   * - Change to the fitted model at tt
     - Error at 2 MHz (%)
   * - gm1 halved
     - -38.5
   * - gm2 halved
     - +15.9
   * - gm1 doubled
     - +27.6
   * - Cc doubled
     - -36.3
   * - gm2 doubled
     - -7.6

Doubling gm2 alone stays inside the row, because the class-AB stage's pole
at gm2 over its load lies well above 2 MHz.

With the lag pair of note 34 in the model, the fits of the sign-off run of
commit ac74244 give 0.13, 0.11 and 0.14 % at tt, ss and ff, and the same
fits with gm1 halved give 36.0, 32.9 and 40.0 %, with gm2 halved 28.8, 24.0
and 30.7 % (the fits re-evaluated from that run's block data with
``model.fit`` and ``model.tia``), so the row still fails both.

25. A bare capacitor across the error-amplifier resistor
=========================================================

The review of the drawn core proposed about 0.1 pF across each
error-amplifier resistor (design review, DR17), to add a zero near the
local-loop crossover. The capacitor also loads the output device's gate,
and its zero comes with that pole. With 0.1 pF straight across RP and RN,
the crossed stability bench at ss, -40 C with resistors high and MIM
capacitors low gave 30.7 degrees differential and 37.1 degrees common mode,
against 65.5 and 69.2 degrees with the lag branch that was built
(``signoff sim signoff/tia.toml stability_crossed --corner ss_cold
--schematic`` on a scratch copy of commit 3099a6a and on the commit itself).
The fix puts 200 kohm in series with 0.5 pF across each resistor. The branch
halves the error-amplifier resistance only above about 1.5 MHz, so the gate
poles rise and the gain near crossover falls from 1.7 to about 1.2, while
HD3 at 150 kHz still sees the full 80 kohm.

26. Output common mode that followed vdda
==========================================

At tt, ripple on vdda reached the output common mode at -13.9 dB at 10 kHz
(design review, DR19). The folded-cascode sinks and loads, the CMFB tail and
the output stage are mirrored from one reference current, which moves with
vdda. Several mirrors were drawn with fingers of a different width from
their diodes (the CMFB tail, the sink diode and the pMOS loads), so the
narrow-width effect gave each mirror a different ratio, and a change of the
reference current moved the sink and load currents by different fractions.
The CMFB had to absorb the difference, and the output common mode moved
with it. Each mirror was redrawn with fingers of its diode's width (design
review, DR19, and the sizes beside the devices), so the branches move by
nearly the same fraction when the reference current moves. The psrr bench
notes that with the reference current held ideal the common-mode figure at
tt is near 70 dB at 10 kHz. ``signoff sim signoff/tia.toml psrr
--corner tt`` at commit 116dd0e (extracted core) gave 28.1 dB of
common-mode rejection at 10 kHz and 11.5 dB at 1 MHz, where the CMFB loop
gain has fallen.

27. Crossed passive corners that changed nothing
================================================

The first version of the crossed stability bench replaced only the rescap
section of the kit's corner library. The figures matched the corner's own
to every printed digit, because the kit's continuous resistor and MIM
models take their sheet resistance and capacitance from the
``parameters_res_*`` and ``parameters_cap_*`` files that each corner's
header includes, not from the section. ``scripts/crossed.py`` now switches
those files with the section, and ``tests/test_crossed.py`` checks the
rewritten headers against the cases in ``tests/cases/``.

28. A deck default that overrode a row's parameter
==================================================

A command bench is built by ``scripts/probes.py``, which put the deck
after sign-off's header. ngspice keeps the last value of a parameter, so a
deck's own ``.param gain_lo=0`` overrode the row's ``gain_lo = 1`` and the
low-gain rows of the stability bench measured the default mode. The script
now restates the header's parameters after the deck, as sign-off does for a
plain deck, and ``tests/test_measure_probes.py`` shows the header value
winning and the deck default holding without one.

29. Input-range sweep stopped by an overdriven level
====================================================

At ff, 85 C in low gain, a drive level of the input-range sweep left no
tone that the THD script could find in the output, and the script stopped
the whole run. A level whose output has lost the tone now fails that level.
The range is the largest level that holds together with every level below
it.

30. A sine current source read as zero
======================================

The input-range deck first saved the drive as the current vector of its
sine source, which ngspice reports as the source's DC value (zero) through
a transient. The deck writes the drive amplitude as a constant column
instead.

31. Low-gain loop margin lost at ff, 85 C
==========================================

At commit 3099a6a, with the lag branch, the redrawn mirrors and the
low-gain mode merged, the low-gain differential phase margin at ff, 85 C
was 48.2 degrees and the peaking 1.19 dB, against rows of 50 degrees and
1 dB (``signoff sim signoff/tia.toml ac stability --corner ff_hot --at
gain_lo=1``, extracted core). The low-gain branch alone had measured
53.9 degrees and 0.60 dB before the merge. With 10 kohm a side and only the
10 pF feedback capacitor, the feedback network's pole (10 kohm against the
feedback and input capacitance, near 0.8 MHz) and zero (10 kohm against
10 pF, 1.6 MHz) sit just under the loop crossover. A hand estimate of the
feedback factor at 2 MHz gives about 17 degrees of lag, against about
5 degrees in the default mode. The fix is a 10 pF capacitor in parallel with the 13.33 kohm, switched
with it, which moves the pair to 0.5 and 0.8 MHz. The same runs with 5, 10
and 20 pF gave 53.6, 55.9 and 55.9 degrees, gain margins of 13.7, 12.8 and
11.7 dB and peaking of 0.004, 0 and 0 dB at ff, 85 C. 10 pF was kept. On
the core of commit 3099a6a the low-gain bandwidth is then 0.74 to 1.67 MHz
over the corners (``signoff sim signoff/tia.toml ac stability --corner
tt,ss_cold,ff_hot --samples 0``).

32. Low-gain clipping at ff, 85 C
==================================

At 1 Vppd in low gain each output sinks or sources about 50 uA, 25 uA into
the load and the rest into 8.9 kohm of feedback at ff, 85 C. At commit
3099a6a the fundamental reached only 0.96 Vppd there, with a THD near
-21 dB (``signoff sim signoff/tia.toml thd --corner ff_hot --at
gain_lo=1``, extracted core). The MN gate cannot rise above its replica's
gate plus half the error-amplifier tail times RN, 0.56 V + 2 uA x 80 kohm =
0.72 V on the schematic, and the error amplifier already rests about 75 mV
above the replica to set Iq. Sinking 50 uA at 0.35 V needs about 0.74 V, so
the sinking side's folded-cascode output railed and the inputs left the
virtual ground. Replacing the gain switch by 50 ohm gave the same clipping,
and a low gain raised to 87.0 dBohm gave -24.5 dB. A longer RN alone raised
the ceiling but moved Iq, adding 3.7 to 11.4 uA of supply current at ff for
100 to 160 kohm.

RP and RN were lengthened together, so that both error amplifiers keep
equal gains and Iq stays put, and the lag branch of note 25 was resized to
keep the error-amplifier gain above its zero near 1.2. Three drawn sizes
were extracted and run:

.. list-table::
   :header-rows: 1

   * - RP, RN / lag branch
     - THD, low gain, ff (dB)
     - Default DM phase margin, ss (deg)
     - Headroom, ff (mV)
   * - 80 / 200 kohm, 0.5 pF (before)
     - no value (0.96 Vppd)
     - 60.8
     - 63.9
   * - 99 / 132 kohm, 0.8 pF
     - -68.8
     - 59.7
     - not run
   * - 96 / 128 kohm, 1 pF (kept)
     - -66.6
     - 60.7
     - 56.7
   * - 108 / 144 kohm, 0.65 pF
     - -74.5
     - 57.2
     - 53.4

The longest resistors also lifted the low-gain margin at ff, but cost
3.5 degrees of local-loop margin at ss, -40 C and most of the headroom. The
switched capacitor of note 31 holds the low-gain margin, so the middle size
was kept. The headroom figure of 56.7 mV comes from a scratch rerun of the
extracted attempt, the others from ``signoff sim``.

33. Low-gain input noise above 2 pA/rtHz
=========================================

At commit 3099a6a the low-gain input noise at 100 kHz was 2.06 pA/rtHz at
tt and 2.49 at ff, 85 C, against a row of 2 (``signoff sim
signoff/tia.toml noise --at gain_lo=1``, extracted core). The feedback
networks give only 0.91 pA/rtHz at tt. The rest is the amplifier's
input-referred voltage noise seen through four times the default mode's
feedback admittance, and no feedback network can present less admittance
than 1/Z_T. A noise breakdown on the schematic at tt gave 49 % of the power
to the CMFB sinks MC1 and MC2, which carry 12 of the 15 uA at each folding
node at 0.17 V of overdrive on 48 um2, and 16 % to the input pair, 30 um2 a
side.

Four attempts were run, each at the three corners:

.. list-table::
   :header-rows: 1

   * - Change
     - Noise, low gain, tt / ss / ff (pA/rtHz)
     - Result
   * - Tail 28 uA, pair W 90, sinks L 8, CMFB diode W 1.25
     - 1.51 / 1.24 / 1.83 (schematic)
     - CMFB loop margin 43.6 degrees
   * - Tail 20 uA, pair W 180, sinks two L 4 in series, diode W 1
     - 1.52 / 1.25 / 1.86 (schematic)
     - CMFB pair out of saturation at ff, headroom -50 mV
   * - Pair W 240, sinks L 8 W 19
     - 1.57 / 1.27 / 1.95 (extracted)
     - common-mode supply rejection 19.8 dB at ff
   * - Pair W 360, sinks L 7 W 18 (kept)
     - 1.55 / 1.25 / 1.93 (extracted)
     - every row met

The kept pair runs deeper in weak inversion, for 195 uS instead of 157 uS
at the same 10 uA, on six times the gate area, and the sinks have 126 um2.
Power does not change. The sinks' width also sets the balance of the CMFB
pair, because their gate is the CMFB diode of L 4, and the common-mode
supply rejection at ff depends on that balance (12.9 to 40.0 dB for widths
of 17 to 22 um at L 8 on the schematic). A later resize of the sinks must
run the ``psrr`` bench again. The taller sink rows put their middle more
than 15 um from a substrate tap, so a tap strip runs between them, and the
folded cascode grows from 63.7 to 114.4 um in height.

34. One pole for the class-AB drive
====================================

In the first whole sign-off run with notes 31 to 33 in place, the model's
low-gain bandwidth was 16.1 % under the transistors' at ff, 85 C
(1.48 against 1.76 MHz), against a row of 10 % (``signoff run
signoff/tia.toml`` on the integration branch of this issue). The model took
the class-AB transconductance as gm2 over one pole, read from its lag at
1 MHz. With the lag branch of note 25, the measured transconductance falls
to about 0.57 of its low-frequency value between 0.3 and 5 MHz with a lag
that stays near 15 degrees, and one pole read at 0.5, 1 and 2 MHz came out
at 2.1, 3.2 and 6.8 MHz. At 5 MHz the fitted pole gave 58 degrees of lag
against 15 measured. In the default mode the bandwidth lies far below the
loop crossover and the error stayed under 2 %, but the low-gain bandwidth
lies close to it. The model now carries the lag pair and a far pole,
fitted by weighted least squares on the transconductance from 30 kHz to
10 MHz. Refitted on the same run's block data, the low-gain bandwidth
error became 0.13, 0.24 and 0.20 % at tt, ss and ff, and the default
bandwidth error 0.01 %.

35. Supply-rejection figures printed twice
===========================================

The first whole sign-off run with the ``psrr`` bench gave each of its
figures twice at every corner and sample, once at full precision and once
rounded, and the datasheet table script refused the run (``row psrr_cm has
2 values at tt``). The bench measured each figure under the name that it
then echoed, and ngspice prints a line for every ``meas`` as well, so
sign-off read both lines. Both values passed their rows. The measurements
now have names of their own, as in the other benches, and the echo lines
alone carry the figures.

36. A plot run stopped by rows of the other mode
=================================================

``make datasheet-plots`` ran the ac bench a second time with ``--at
gain_lo=1`` for the low-gain curves. With that option sign-off also judges
the default rows at the low gain, where the transimpedance row misses by
design, and exits with an error, so the plot step stopped. A plain run of
the bench already runs the low-gain rows at their own setting, in a folder
of its own (``tt_gain_lo_1.0``), so the plot step now takes the low-gain
curves from the plain runs and makes no run with ``--at``.

37. Feedback network loads that were left out
==============================================

The feedback network's schematic had one 70.7 um MIM square for each 10 pF,
which the kit's MIM generator cannot draw (its units stop at 30 um a side),
and neither it nor the bias block carried wire loads. Each 10 pF is now a
3 by 3 array of 23.45 um units, which keeps the model's capacitance at
10.04 pF including the extra perimeter. An unwired array drawn by the
generator and extracted by Magic gave 89 fF from its metal3 bottom plates
to the substrate and 10 fF from its top plates, so each output carries
100 fF for each array whose bottom plate it holds, and the routes are taken
as 200 um of metal2. With these loads in place the low-gain differential
phase margin at ff, 85 C fell from 51.04 to 50.63 degrees, and the default
transimpedance and bandwidth at tt stayed at 98.06 dBohm and 447 kHz
(``signoff sim signoff/tia.toml stability ac``, extracted core, commit
1f68f4d). The arrays also carry about 0.15 pF a column between the top
plate's metal4 and the bottom plate beyond the MIM layer in that
extraction, which the drawn network will show once it is extracted.

38. Set-up stopped by the distribution's Python
================================================

With only the system's directories on PATH, `python3` is the
distribution's, which is marked externally managed, and ``tools/setup``
stopped at ``python3 -m pip install`` although NumPy was already there.
CI had passed only because another Python came first on its PATH. The
set-up now installs python3-numpy, python3-pytest and python3-matplotlib
with apt and uses pip only for another interpreter that lacks them. The
unit tests then passed with only the system's directories on PATH and an
empty HOME (435 passed).

39. In-band gain raised by a blocker through the folds
======================================================

A 1 uA tone at 50 kHz came out 1.09 dB higher under a 50 uA differential
blocker at 2 MHz at tt, and 3.27 dB lower at ff, 85 C in the low-gain mode.
The blocker swings the virtual ground by about 0.42 V, so the input pair
steers its whole 20 uA tail into one folding node, while that node's sinks
carry only 15.4 uA (9.9 uA of pair current and the 5.5 uA cascode branch).
The nMOS cascode then turns off, the fold rises to the tail node and the
steered pair device enters triode. The fold recovers slowly, and more
slowly since the pair became W 360 and the sinks L 7, because the node
carries much more capacitance. Under the blocker the pair's gm as the tone
sees it falls from 182 uS to 11 uS with 27 degrees of lag, so the loop gain
at 50 kHz falls about 17 times and that phase error becomes a gain error
(a lag raises the tone, a lead lowers it). Injecting an ideal 6 uA into
each cascode branch, so that the sinks exceed the tail, left -0.007 dB.
These probes were decks run on the schematic core with sign-off's
``.spiceinit`` in place, which changes the figure (+1.43 dB without it
against +1.03 dB).

Three repairs failed. Doubling the cascode current (MP W 16, MF W 13)
removed the change but raised the low-gain input noise at ff, 85 C to
2.117 pA/rtHz, over its 2 pA/rtHz, because the sinks and loads give about
45 % of the noise. A 5 pF capacitor between the inputs, beside the clamps,
cut the virtual-ground swing but took the low-gain differential phase
margin at ff, 85 C from 49.34 to 46.19 degrees. A clamp from one fold to
the other left +0.71 dB, because the fold still rose into pair triode.

Each fold now has a diode-connected clamp to vssa (MK1 and MK2,
nfet_01v8 W 5 L 0.5, the cascode's unit). It is off at the 0.26 V of a
listening fold and takes the tail current that the sinks cannot, so the
fold stays below 0.6 V and the pair out of triode. On the extracted core
the tone change is +0.25 dB at tt, +0.31 dB at ss, -40 C and +0.07 dB at
ff, 85 C in the default mode, and +0.12, +0.26 and -0.35 dB in the low-gain
mode, with the output offset moving by at most 0.43 mV (``signoff sim
signoff/tia.toml blocker``, commit b2c6df6). The clamps moved the low-gain
margin at ff, 85 C by 0.004 degrees and the input noise by less than
0.1 %. The rest of the change comes from the cascode still cutting off,
because the fold slews unevenly (5.5 uA one way, 9.9 uA the other). More
cascode current removes it at a cost in noise, and a higher fold voltage,
which would let the sinks run at a lower gm/I, was not tried.
With the compensation of design note 40 merged as well, the whole sign-off
run at commit 96453c6 gives +0.23, +0.28 and +0.05 dB in the default mode
and +0.11, +0.23 and -0.34 dB in the low-gain mode at tt, ss, -40 C and
ff, 85 C, with the offset moving by 0.21 to 0.40 mV (extracted core, rows
``blocker_tone`` and ``blocker_tone_lo``).

40. Low-gain loop under 50 degrees with mismatch
================================================

In the low-gain mode at ff, 85 C the differential loop had 50.63 degrees
nominal and 45.91 to 54.08 degrees over 30 mismatch samples on the
extracted core (12 of 30 under 50), with its gain margin down to 9.72 dB,
and 49.76 degrees with both supplies at 1.62 V. The nulling resistor was
about 1.5 squares, far below 1/gm of the output stage, so the Miller zero
sat low, and the low-gain network raises the feedback factor at high
frequency, which moves the crossover (2.4 MHz) up towards the output
stage's local loop, which mismatch moves.

A longer Rz alone did not hold both corners. Four times longer (8.48 um)
gave 51.80 to 58.24 degrees at ff, 85 C in the low-gain mode, and six times
longer (12.72 um) 55.55 to 58.52 degrees there, but at ss, -40 C the latter
fell to 48.42 degrees over 30 samples in the default mode and to 48.11 in
the low-gain mode. Rz also isolates `out` from the load of Cc and `a`, so
the local loop gains about 2 dB at high frequency and its crossover at
ss, -40 C moves from 12.2 to 15 MHz, where the error amplifiers' gate poles
take the phase. Rz three times longer with six Cc units left 53.16 degrees
at ff, 85 C.

Cc is now six 27.5 um MIM units (9.6 pF, from 6.4 pF), drawn as a 3 by 2
array, which lowers the low-gain crossover at ff, 85 C from 2.40 to
1.70 MHz, and Rz is four times longer (W 1.41, L 8.48, about 2.2 kohm).
Over 30 samples on the extracted core the differential margin is 54.47 to
62.04 degrees at ss, -40 C and 62.54 to 68.38 at ff, 85 C in the default
mode, and 54.06 to 58.57 and 55.14 to 63.02 degrees in the low-gain mode,
with the gain margin 12.73 dB or more. At ff, 85 C with both supplies at
1.62 V the low-gain margin is 59.86 degrees, and 54.92 and 63.78 degrees
with the passives crossed. So the aim of 55 degrees with mismatch is missed
by about one degree at ss, -40 C. The larger Cc costs about 3.4 dB of loop
gain at 2 MHz, which lowered the blocker's tone change at tt from 1.09 to
0.68 dB before the fold clamps of design note 39 landed. The core grew from
68,967 to 81,724 um^2, because each class-AB cell is one MIM column wider.
These figures are from ``signoff sim signoff/tia.toml stability`` and
``stability_crossed`` on the extracted core at commit dcec898, before the
fold clamps were merged.
In the whole sign-off run at commit 96453c6, with the clamps in place, the
least differential margin over 30 samples is 53.89 degrees at ss, -40 C in
the default mode and 53.68 in the low-gain mode.

41. Blocker record marked as uncommitted
========================================

The blocker record said "with uncommitted changes" after every run of
``make blocker-sweeps``, because it took the commit after its own plot had
been rewritten. It now takes the commit before it writes anything. The
datasheet-tables generator also stopped on the new blocker bench, which its
table of bench sources did not hold, and the bench was added there. The
records of this release were then made in clean checkouts of commit
18da616.
