.. ------------------------------------------------------------------
.. datasheet.rst
.. Datasheet of the gainwake-tia hard macro
.. ------------------------------------------------------------------

===========================================================
gainwake-tia: power-gated baseband transimpedance amplifier
===========================================================

1. Description
==============

gainwake-tia is a fully differential transimpedance amplifier for the I or Q
baseband path of a mixer-first wake-up receiver on SKY130. It takes the
differential current of a passive mixer at two virtual-ground inputs and
gives 80 kohm (98 dBohm) of transimpedance with more than 250 kHz of
bandwidth, from 216 uW at 1.8 V. A second setting, chosen by `gain_lo`,
gives 20 kohm (86 dBohm) for strong signals. Between listening windows it
drops to leakage, and a 2 MHz sequencer wakes it up on `enable` and raises
`ready` once the output is valid. It is delivered as a hard macro built from 1.8 V
devices for 1.62 to 1.98 V and -40 to 85 C.

The amplifier is a two-stage Miller design. A pMOS-input folded cascode
drives a class-AB common-source output stage on each side. In that stage two
error amplifiers drive the output devices, set their quiescent current by a
replica ratio, keep the idle device conducting while the other pushes and
lower the output resistance by their loop gain. A lag branch across each
error-amplifier resistor lowers that gain above about 1.3 MHz, for the
margin of the stage's local loop. Miller compensation uses 9.6 pF
of MIM capacitance with a 2.2 kohm nulling resistor. A diode-connected clamp
on each folding node takes the tail current that the folding sinks cannot
when a strong blocker steers the input pair, so the pair stays out of
triode and an in-band tone keeps its gain. Resistive averaging common-mode
feedback holds both outputs at `vcm`, and each side closes its loop through
40 kohm of res_high_po in parallel with 10 pF of cap_mim_m3_1.

Every figure below names its source and its run. Extracted layout means the
amplifier core as sign-off extracts it from the drawn layout (capacitance
only), simulated with the bias block and the feedback networks from their
schematics. Schematic means the xschem cells throughout. Model means the
behavioural model of ``model/``, fitted at the same corner to block runs of
the same netlists. The runs are listed in section 15.

2. Block diagram
================

The macro holds five analog blocks and the sequencer, wired as below.

::

              +---- tia_fbnet (40k || 10p; gain_lo: 13.3k || 10p) -----+
    inp --+---|---------------------------------------------------------|--+
          |   |   +--------+  ap  +-------------+                       |  |
          +------>| tia_fc |----->| tia_classab |--+--------------------+--+--> outp
                  | pMOS   |      |  Cc, Rz     |  |
    inn --+------>| FC     |----->| tia_classab |--|--+-----------------+--+--> outn
          |       +---^----+  an  +-------------+  |  |                 |
          |           | cmfb                        v  v                 |
          |           +------------------------  tia_cmfb <-- vcm        |
          +------------------ tia_fbnet (second side) -------------------+
    ibias --> tia_bias --> gate references, en/enb, hold/holdb
    clk, rst_n, enable --> buffers --> tia_seq --> buffers --> bias_en, startup --> tia_bias
                                                           --> ready
    gain_lo --> buf_1 --> and2_1 with bias_en --> switch gates of both tia_fbnet

The sequencer's pins and outputs pass through the kit's standard cells
(sky130_fd_sc_hd clkbuf_1, buf_1 and buf_2 on `vccd`), so that the edges
that reach the bias block and the `ready` pin come from transistors. The
`gain_lo` pin passes through a buf_1 and an and2_1 with `bias_en`, so the
gain switches are off whenever the bias is.

3. Pins
=======

The macro has the pins below. Both supplies share the 1.62 to 1.98 V range.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 64

   * - Pin
     - Type
     - Domain
     - Function and range
   * - vdda, vssa
     - supply
     - analog
     - 1.62 to 1.98 V
   * - vccd, vssd
     - supply
     - digital
     - 1.62 to 1.98 V, sequencer and its pin buffers
   * - inp, inn
     - analog input
     - vdda
     - differential mixer current, common mode 0.6 V, 10 pF of source
       capacitance per input
   * - outp, outn
     - analog output
     - vdda
     - differential voltage, common mode 0.6 V, 1 Vppd into 2 pF per side
       and 20 kohm differential
   * - vcm
     - analog input
     - vdda
     - 0.6 V common-mode reference
   * - ibias
     - analog input
     - vdda
     - 5 uA reference current flowing into the pin, none in power-down
   * - clk
     - digital input
     - vccd
     - 2 MHz, may stop while `enable` is low
   * - rst_n
     - digital input
     - vccd
     - reset, active low, asynchronous
   * - enable
     - digital input
     - vccd
     - listen request, asynchronous, active high
   * - gain_lo
     - digital input
     - vccd
     - low-gain mode (20 kohm) when high, default 80 kohm when low;
       may change while listening (section 6)
   * - ready
     - digital output
     - vccd
     - high once the output is valid, sky130_fd_sc_hd__buf_2 drive

4. Operating conditions
=======================

The figures of this datasheet hold over the conditions below. The three
corners are tt (1.8 V, 27 C, typical resistors and capacitors), ss_cold
(1.62 V, -40 C, high resistors and capacitors) and ff_hot (1.98 V, 85 C, low
resistors and capacitors). `vccd` equals `vdda` at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply vdda
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Digital supply vccd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Common-mode reference vcm
     -
     - 0.6
     -
     - V
   * - Reference current ibias
     -
     - 5
     -
     - uA
   * - Clock frequency
     -
     - 2
     -
     - MHz
   * - Mixer capacitance per input
     -
     - 10
     -
     - pF
   * - Load per output, and differential load
     -
     - 2 and 20
     -
     - pF, kohm

5. Electrical characteristics
=============================

The table gives the main figures as minimum, typical (tt) and maximum over
the three corners. All come from run R1 on the extracted layout unless the
source column says otherwise. Every row of the sign-off configuration, the
project's own rows included, is tabulated in the gainwake-tia figures over
corners, which is generated from the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 12 9 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Differential transimpedance at 10 kHz
     - 97.06
     - 98.06
     - 98.84
     - 95 to 100
     - dBohm
     - extracted layout
   * - -3 dB bandwidth
     - 350
     - 446
     - 606
     - >= 250
     - kHz
     - extracted layout
   * - Input current noise at 100 kHz
     - 0.48
     - 0.57
     - 0.68
     - <= 1
     - pA/rtHz
     - extracted layout
   * - THD at 1 Vppd, 50 kHz
     - -96.8
     - -90.4
     - -80.3
     - <= -46
     - dB
     - extracted layout
   * - Active power
     -
     - 216.3
     -
     - <= 250
     - uW
     - extracted layout, tt only
   * - Transimpedance of the whole macro after its own wake-up
     - 97.03
     - 98.01
     - 98.76
     - 95 to 100
     - dBohm
     - extracted layout
   * - Differential phase margin
     - 57.8
     - 62.4
     - 62.4
     - >= 50
     - deg
     - extracted layout
   * - Common-mode phase margin
     - 69.3
     - 73.2
     - 75.0
     - >= 50
     - deg
     - extracted layout
   * - Differential gain margin
     - 13.8
     - 14.4
     - 15.2
     - >= 10
     - dB
     - extracted layout
   * - Common-mode gain margin
     - 17.6
     - 20.7
     - 23.2
     - >= 10
     - dB
     - extracted layout
   * - Common-mode phase margin, loop broken on the cmfb net
     - 54.2
     - 57.8
     - 61.8
     - >= 50
     - deg
     - schematic
   * - Open-loop HD3 of one output stage at 33 uA peak
     - -49.4
     - -43.9
     - -38.0
     - <= -32
     - dB
     - schematic
   * - Smallest V_DS - V_DSAT of the devices that must saturate
     - 56.7
     - 73.1
     - 73.1
     - >= 50
     - mV
     - extracted layout

The stretch row for THD (-55 dB) is met at every corner, with -80.3 dB at
ff_hot as its worst value. The phase and gain margins come from loop breaks
at the output wire of each class-AB stage and at the core's inputs, and the
worst margin of each mode is given. The cmfb net lies inside the drawn core,
where no source can be placed in series, so that break and the open-loop
HD3 of one output stage are simulated on the schematic cells.

.. figure:: figures/transimpedance.png

   Differential transimpedance at the three corners in both gain modes,
   extracted layout (run R3).

.. figure:: figures/input_noise.png

   Input-referred differential current noise at tt, extracted layout
   (run R3).

.. figure:: figures/thd_spectrum.png

   Output spectrum at 1 Vppd and 50 kHz at tt, extracted layout (run R3).

The supply rejection is the ratio of 10 mV of ripple on vdda to the
ripple that reaches the common-mode and the differential output, with no
input signal (run R1). The bench's reference current comes from a mirror on
vdda and moves with the ripple, as a reference that the chip makes from
vdda would. A matched circuit has no differential output from the ripple,
so that figure comes from 30 mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 12 9 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Common-mode rejection of vdda at 10 kHz
     - 29.0
     - 31.2
     - 40.5
     - >= 20
     - dB
     - extracted layout
   * - Common-mode rejection of vdda at 1 MHz
     - 13.4
     - 16.5
     - 18.7
     - none
     - dB
     - extracted layout
   * - Differential rejection of vdda at 10 kHz, 30 samples
     - 52.7
     - 66.4
     - 100.9
     - >= 40
     - dB
     - extracted layout
   * - Differential rejection of vdda at 1 MHz, 30 samples
     - 35.8
     -
     - 71.8
     - none
     - dB
     - extracted layout

6. Low-gain mode
================

With `gain_lo` high, an nMOS switch (nfet_01v8_lvt, 20 um, 57 ohm at tt)
at the input end of each feedback network puts 13.33 kohm of res_high_po in
parallel with the 40 kohm, for 20 kohm (86 dBohm) differential, and 10 pF
of cap_mim_m3_1 in parallel with the 10 pF feedback capacitor. The added
capacitor keeps the feedback network's pole and zero below the loop
crossover, where they would otherwise take phase margin. The pin may change
while the amplifier listens. In power-down the
switch gates are low whatever the pin. The figures below come from the
same benches as section 5, run with `gain_lo` high in run R1. The low-gain
rows are the project's own, since the specification holds only the
default mode.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 12 9 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Differential transimpedance at 10 kHz
     - 84.99
     - 86.02
     - 86.84
     - 83 to 88
     - dBohm
     - extracted layout
   * - -3 dB bandwidth
     - 733
     - 1004
     - 1760
     - >= 250
     - kHz
     - extracted layout
   * - Peaking above the 10 kHz gain
     - 0
     - 0
     - 0
     - <= 1
     - dB
     - extracted layout
   * - Input current noise at 100 kHz
     - 1.26
     - 1.55
     - 1.93
     - <= 2
     - pA/rtHz
     - extracted layout
   * - THD at 1 Vppd, 50 kHz
     - -92.0
     - -84.5
     - -68.1
     - <= -46
     - dB
     - extracted layout
   * - Differential phase margin
     - 51.0
     - 54.8
     - 54.8
     - >= 50
     - deg
     - extracted layout
   * - Common-mode phase margin
     - 72.5
     - 75.2
     - 75.3
     - >= 50
     - deg
     - extracted layout
   * - Differential gain margin
     - 10.9
     - 11.9
     - 13.0
     - >= 10
     - dB
     - extracted layout
   * - Common-mode gain margin
     - 19.9
     - 23.0
     - 25.5
     - >= 10
     - dB
     - extracted layout
   * - Settling to 1 % after `gain_lo` rises, 5 uA input
     - 0.43
     - 0.67
     - 0.94
     - <= 10
     - us
     - extracted layout
   * - Settling to 1 % after `gain_lo` falls, 5 uA input
     - 1.20
     - 1.61
     - 2.03
     - <= 10
     - us
     - extracted layout
   * - Model bandwidth against the circuit
     - 0.13
     - 0.13
     - 0.24
     - <= 10
     - %
     - model and extracted layout

Every low-gain row is met at every corner. The differential margins at
ff_hot are the closest to their limits, 1.0 degree and 0.9 dB inside them.

The gain-change bench drives the macro through its own wake-up with a
5 uA differential input, raises `gain_lo` at 15 us, once the output has
settled, and lowers it at 30 us. Each change is timed from the pin's edge
until the differential output stays within 1 % of its new final value.

7. Input range
==============

The input range is the largest 50 kHz differential input current, in peak
amplitude, for which the THD stays at or below -46 dB and the gain within
1 % of its small-signal value, at that level and every level below it. The
drive is swept in 1 dB steps, so each figure is a step of the sweep and not
an interpolation. The figures come from run R5, on the extracted layout,
and are recorded in the gainwake-tia input range records with the limit of
each test.

.. list-table::
   :header-rows: 1

   * - Gain mode
     - tt (uA peak)
     - ss_cold (uA peak)
     - ff_hot (uA peak)
   * - 80 kohm, `gain_lo` low
     - 12.6
     - 12.9
     - 12.5
   * - 20 kohm, `gain_lo` high
     - 44.6
     - 45.6
     - 35.5

The THD limit sets the range in both modes at every corner, before the
gain limit. The output at the range is 1.78 to 2.24 Vppd in the default
mode and 1.26 to 2.00 Vppd in the low-gain mode, the least at ff_hot.

8. Wake-up timing
=================

`enable` passes a two-flop synchroniser, after which `bias_en` and
`startup` rise together on one clock edge. While `startup` is high, the
bias lines charge through a start-up path and `hold` keeps each output at
`vcm`. `startup` falls 2 cycles later, and `ready` rises 14 cycles after
`bias_en`. The timing from the rising edge of `enable` is given below with
a 2 MHz clock, the logic times in cycles of the design and the analog times
from run R1 with a 5 uA differential input and the enable edge 0.25 us
ahead of a clock edge.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 10 14

   * - Event after the rising edge of enable
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - `bias_en` and `startup` rise
     - 1.0
     -
     - 1.5
     - us
     - RTL (2 to 3 cycles)
   * - `startup` falls
     - 2.0
     -
     - 2.5
     - us
     - RTL (4 to 5 cycles)
   * - Differential output within 1 % of its final value
     - 4.03
     - 4.44
     - 4.78
     - us
     - extracted layout
   * - Same, over 30 mismatch samples at ss_cold
     - 4.70
     -
     - 4.85
     - us
     - extracted layout
   * - `ready` rises
     - 8.25
     - 8.25
     - 8.25
     - us
     - extracted layout
   * - `ready` rises, any phase of enable against the clock
     - 8.0
     -
     - 8.5
     - us
     - RTL (16 to 17 cycles)
   * - `ready` after the settled output
     - 3.47
     - 3.81
     - 4.23
     - us
     - extracted layout

The limit of the specification is 10 us for both the settled output and
`ready`, with `ready` never ahead of the settled output. A wake-up with both
outputs and inputs starting at vdda settles within 4.64 us, and one whose
`enable` is dropped 2 us in and raised again within 4.76 us of the second
edge (run R1). `enable` low or `rst_n` low clears every register at once,
with or without a clock, and `ready`, `bias_en` and `startup` fall within a
few nanoseconds. The clock may stop while `enable` is low.

.. figure:: figures/wakeup.png

   Wake-up at tt with a 5 uA input: `enable`, `ready` and the differential
   output, extracted layout (run R3).

9. Power-down
=============

With `enable` low and the clock stopped, the supplies draw the currents
below at ff_hot (1.98 V, 85 C), taken from a transient of the whole macro
in run R1.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 30

   * - Supply current in power-down
     - Value
     - Unit
     - Source
   * - vdda (limit 200 nA)
     - 0.58
     - nA
     - extracted layout
   * - vccd, no limit
     - 0.87
     - nA
     - extracted layout

The vccd figure is the subthreshold leakage of the eight standard cells. The
kit's own cell netlists carry no junction areas, so their junction leakage
is not included. In power-down every bias gate is pulled to its off rail,
the reference branch is opened, and no current enters `ibias`.

10. Mismatch
============

Mismatch is simulated with the kit's statistical models and fixed seeds, on
30 samples at each corner (run R1). The quiescent current of the four
class-AB output devices stays inside 6 to 24 uA in every sample, and the
untrimmed output offset meets the stretch row of 10 mV (3 sigma) at every
corner. No trim exists. The loop margins are drawn with mismatch at ss_cold,
the corner with the least margin, where both stay above 50 degrees in every
sample.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure over 30 samples
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Output-device Iq, least and greatest
     - 13.1 to 21.2
     - 10.8 to 21.1
     - 15.1 to 21.9
     - uA
   * - Output offset, mean less and plus 3 sigma
     - -3.64 to 3.49
     - -3.66 to 3.46
     - -3.70 to 3.58
     - mV
   * - Differential phase margin, least and greatest
     -
     - 56.0 to 59.6
     -
     - deg
   * - Common-mode phase margin, least and greatest
     -
     - 65.7 to 72.4
     -
     - deg

A second seed and 100 samples at ss_cold are recorded in the gainwake-tia
mismatch records, made by ``make mismatch-records`` at commit c30184c on the
core as it was first drawn. They were not run again after the resizes of
this release.

.. figure:: figures/output_iq.png

   Output-device Iq over 30 samples at tt, extracted layout (run R3).

.. figure:: figures/offset.png

   Output offset over 30 samples at tt, extracted layout (run R3).

11. Behavioural model
=====================

The model is the differential half circuit of the amplifier, written as
nodal equations: the first stage's transconductance, output conductance and
capacitance, the class-AB stage's transconductance with the lag pair of its
error amplifiers and a far pole, Cc and Rz, the feedback network and the
bench loads. Its elements, its noise currents and the stages' large-signal
curves are fitted at each corner to block runs of the same netlists, the
feedback network once in each gain mode, and it is compared in the same run
with the closed-loop TIA on transistors (run R1).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt model
     - tt circuit
     - ss_cold model
     - ss_cold circuit
     - ff_hot model
     - ff_hot circuit
   * - -3 dB bandwidth (kHz)
     - 445.6
     - 445.5
     - 349.9
     - 349.9
     - 606.1
     - 606.0
   * - Bandwidth error (%), limit 10
     - 0.011
     -
     - 0.009
     -
     - 0.008
     -
   * - Transimpedance at 2 MHz (dBohm)
     - 83.83
     - 83.84
     - 82.53
     - 82.54
     - 85.16
     - 85.17
   * - Transimpedance error at 2 MHz (%), limit 10
     - 0.13
     -
     - 0.11
     -
     - 0.14
     -
   * - Low-gain -3 dB bandwidth (kHz)
     - 1005
     - 1004
     - 734
     - 733
     - 1756
     - 1760
   * - Low-gain bandwidth error (%), limit 10
     - 0.13
     -
     - 0.24
     -
     - 0.20
     -
   * - Noise at 100 kHz (pA/rtHz)
     - 0.573
     - 0.573
     - 0.479
     - 0.479
     - 0.683
     - 0.683
   * - THD at 1 Vppd, 50 kHz (dB)
     - -90.8
     - -90.4
     - -97.3
     - -96.8
     - -81.5
     - -80.3

The circuit columns come from the extracted layout. The transimpedance error
at 2 MHz is the relative difference of the two magnitudes. There the
amplifier's own gain sets the transimpedance, so a model with
half the fitted gm1 or gm2 misses the row (design note 24). The model's THD
is 0.4 to 1.1 dB lower than the circuit's. The model takes the common mode
as held, so it has no even-order products or common-mode shifts. The fitted
lag pair lies at 0.54 to 0.79 MHz (pole) and 0.93 to 1.38 MHz (zero).

Out-of-band blockers were swept on the model fitted at tt, from 0.5 to
20 MHz and from 1 to 100 uA of differential current (run R4). The in-band
gain moves by less than 1 dB except for blockers of 50 uA or more at
0.5 MHz, 70 uA or more at 0.7 MHz and 100 uA at 1 MHz, where the output
clips. One case on transistors, a 20 uA blocker at 1 MHz, changed the
in-band gain by 0.50 dB against 0.23 dB in the model. The sweeps, the intermodulation of two
blockers and the linearity over output level are recorded in the
gainwake-tia blocker records. Those records are too long for CI and come
from the model.

.. figure:: blocker_sweeps.png

   In-band gain change, blocker output and third-order intermodulation of
   the model at tt (run R4).

12. Sequencer logic
===================

The sequencer is ``rtl/tia_seq.sv``. A self-checking testbench runs it in
Icarus beside a reference model of the sequence, comparing `bias_en`,
`startup` and `ready` twice a cycle over directed cases (wake-up, `enable`
dropped in every phase, short pulses, `rst_n` at 21 positions, stopped
clock) and 20,000 random cycles with seed 1. A reset test drives every
input to X, asserts `rst_n` and counts unknown outputs. The stock
OpenROAD flow takes the sequencer to a routed layout on sky130hd, timed at
the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners
with a 5 % derate. The kit has no Liberty at 1.62 V or 1.98 V, so the
nearest are used. The results of run R1 follow.

.. list-table::
   :header-rows: 1
   :widths: 50 14 12 24

   * - Figure
     - Value
     - Limit
     - Source
   * - Testbench failures
     - 0
     - 0
     - RTL simulation
   * - Unknown outputs in reset
     - 0
     - 0
     - RTL simulation
   * - Worst setup slack (ns)
     - 395.9
     - >= 0
     - routed layout
   * - Worst hold slack (ns)
     - 0.152
     - >= 0
     - routed layout
   * - Routing, DRC and antenna violations
     - 0
     - 0
     - routed layout

13. Layout and area
===================

The amplifier core (folded cascode, both class-AB stages and the CMFB) is
drawn in Magic from the kit's device generators. The input pair, the
folding sinks and the pMOS loads are placed common-centroid with end
dummies. The core measures 330.4 x 208.7 um (68,967 um^2), has zero DRC
errors and matches its schematic in LVS with 88 devices and 18 ports
(run R2). The bias block and the feedback networks, the low-gain switch and
its components included, are not drawn in this release, so their area is
not included.

.. figure:: tia_core_layout.png

   Drawn amplifier core, from the GDS that sign-off writes when it extracts
   the core (``make layout-picture`` at commit 1c3aa54).

14. Limits out of reach
=======================

Every row of the specification and every project row, the low-gain rows
included, is met at every corner it is held at, including both stretch
rows. No limit is out of reach.

15. Runs
========

The figures of this datasheet come from the runs below.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - Commit and contents
   * - R1
     - ``signoff run signoff/tia.toml``
     - ac74244: every row at every corner in both gain modes, extracted
       core, with the model, the sequencer's testbench, the flow and the
       planted faults
   * - R2
     - ``signoff run signoff/core.toml``
     - 1c3aa54: DRC, LVS, area and bandwidth of the drawn core, which has
       not changed since
   * - R3
     - ``make datasheet-plots``
     - 3998e3d: the plots of sections 5, 8 and 10, listed in the
       gainwake-tia datasheet figures
   * - R4
     - ``make blocker-sweeps``
     - 3ff4bf9: the blocker records and their plot
   * - R5
     - ``make input-range``
     - 1c3aa54: the input range records of section 7
