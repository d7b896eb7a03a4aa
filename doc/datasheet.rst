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
     - listen request, asynchronous, active high; held low until both
       supplies are within range
   * - gain_lo
     - digital input
     - vccd
     - low-gain mode (20 kohm) when high, default 80 kohm when low;
       may change while listening (section 6)
   * - ready
     - digital output
     - vccd
     - high once the output is valid, after a wake-up begun with both
       supplies in range; sky130_fd_sc_hd__buf_2 drive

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
     - 352
     - 453
     - 616
     - >= 250
     - kHz
     - extracted layout
   * - Input current noise at 100 kHz
     - 0.48
     - 0.57
     - 0.69
     - <= 1
     - pA/rtHz
     - extracted layout
   * - THD at 1 Vppd, 50 kHz
     - -97.9
     - -88.7
     - -77.3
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
     - 97.04
     - 98.02
     - 98.76
     - 95 to 100
     - dBohm
     - extracted layout
   * - Differential phase margin
     - 57.2
     - 64.4
     - 66.7
     - >= 50
     - deg
     - extracted layout
   * - Common-mode phase margin
     - 66.5
     - 71.0
     - 73.3
     - >= 50
     - deg
     - extracted layout
   * - Differential gain margin
     - 13.9
     - 17.8
     - 18.6
     - >= 10
     - dB
     - extracted layout
   * - Common-mode gain margin
     - 16.8
     - 19.9
     - 22.4
     - >= 10
     - dB
     - extracted layout
   * - Common-mode phase margin, loop broken on the cmfb net
     - 67.5
     - 71.2
     - 75.2
     - >= 50
     - deg
     - schematic
   * - Open-loop HD3 of one output stage at 33 uA peak
     - -46.8
     - -46.8
     - -37.8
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

The stretch row for THD (-55 dB) is met at every corner, with -77.3 dB at
ff_hot as its worst value. The phase and gain margins come from loop breaks
at the output wire of each class-AB stage and at the core's inputs, and the
worst margin of each mode is given. With the resistors and MIM capacitors
crossed (the kit's res_high__cap_low at ss_cold and res_low__cap_high at
ff_hot), the differential loop keeps at least 56.5 degrees and 13.5 dB and
the common-mode loop 65.4 degrees and 16.2 dB (run R1). The cmfb net lies
inside the drawn core, where no source can be placed in series, so that
break and the open-loop HD3 of one output stage are simulated on the
schematic cells.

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
so that figure comes from 30 mismatch samples at each corner, with the mean
of the tt samples as its typical value.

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
     - 30.2
     - 31.2
     - 39.5
     - >= 20
     - dB
     - extracted layout
   * - Common-mode rejection of vdda at 1 MHz
     - 10.2
     - 12.3
     - 14.6
     - none
     - dB
     - extracted layout
   * - Differential rejection of vdda at 10 kHz, 30 samples
     - 52.7
     - 63.8
     - 80.3
     - >= 40
     - dB
     - extracted layout
   * - Differential rejection of vdda at 1 MHz, 30 samples
     - 33.5
     - 48.6
     - 70.1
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
     - 710
     - 964
     - 1501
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
     - 1.27
     - 1.56
     - 1.94
     - <= 2
     - pA/rtHz
     - extracted layout
   * - THD at 1 Vppd, 50 kHz
     - -90.9
     - -82.0
     - -64.7
     - <= -46
     - dB
     - extracted layout
   * - Differential phase margin
     - 55.9
     - 60.5
     - 60.8
     - >= 50
     - deg
     - extracted layout
   * - Common-mode phase margin
     - 69.5
     - 72.9
     - 74.1
     - >= 50
     - deg
     - extracted layout
   * - Differential gain margin
     - 15.0
     - 18.5
     - 18.5
     - >= 10
     - dB
     - extracted layout
   * - Common-mode gain margin
     - 19.0
     - 22.1
     - 24.6
     - >= 10
     - dB
     - extracted layout
   * - Settling to 1 % after `gain_lo` rises, 5 uA input
     - 0.62
     - 0.84
     - 0.84
     - <= 10
     - us
     - extracted layout
   * - Settling to 1 % after `gain_lo` falls, 5 uA input
     - 1.03
     - 1.50
     - 1.96
     - <= 10
     - us
     - extracted layout
   * - Model bandwidth against the circuit
     - 0.11
     - 0.11
     - 0.27
     - <= 10
     - %
     - model and extracted layout

Every low-gain row is met at every corner. The input noise at ff_hot is the
closest to its limit, 1.94 against 2 pA/rtHz. The least loop margins are
those of the differential loop at ss_cold, 5.9 degrees and 5.0 dB above
their limits.

The gain-change bench drives the macro through its own wake-up with a
5 uA differential input, raises `gain_lo` at 15 us, once the output has
settled, and lowers it at 30 us. Each change is timed from the pin's edge
until the differential output stays within 1 % of its new final value.

The low-gain loop margins are also held with 30 mismatch samples at ss_cold
and ff_hot, at ff_hot with vdda and vccd at 1.62 V, and with the resistors
and MIM capacitors crossed as in section 5. The table gives these rows of
run R1, on the extracted layout, as the least and greatest value over the
samples and as the single value of the other cases.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 12 14

   * - Figure, low gain
     - ss_cold
     - ff_hot
     - Limit
     - Unit
   * - Differential phase margin, 30 samples
     - 53.7 to 57.9
     - 57.7 to 63.1
     - >= 50
     - deg
   * - Common-mode phase margin, 30 samples
     - 67.9 to 71.2
     - 73.1 to 75.0
     - >= 50
     - deg
   * - Differential gain margin, 30 samples
     - 13.4 to 16.7
     - 14.6 to 17.4
     - >= 10
     - dB
   * - Differential phase margin, vdda and vccd at 1.62 V
     -
     - 59.8
     - >= 50
     - deg
   * - Common-mode phase margin, vdda and vccd at 1.62 V
     -
     - 74.0
     - >= 50
     - deg
   * - Differential gain margin, vdda and vccd at 1.62 V
     -
     - 15.6
     - >= 10
     - dB
   * - Common-mode gain margin, vdda and vccd at 1.62 V
     -
     - 25.0
     - >= 10
     - dB
   * - Differential phase margin, passives crossed
     - 54.9
     - 63.8
     - >= 50
     - deg
   * - Common-mode phase margin, passives crossed
     - 69.0
     - 74.6
     - >= 50
     - deg
   * - Differential gain margin, passives crossed
     - 14.8
     - 16.3
     - >= 10
     - dB
   * - Common-mode gain margin, passives crossed
     - 18.6
     - 25.1
     - >= 10
     - dB

The worst mismatch sample, at ss_cold, keeps 3.7 degrees and 3.4 dB above
the limits. The common-mode gain margin is not drawn with mismatch, and
both supplies at 1.62 V are combined with ff_hot in this mode only.

7. Input range
==============

The input range is the largest 50 kHz differential input current, in peak
amplitude, for which the THD stays at or below -46 dB and the gain within
1 % of its small-signal value, at that level and every lower level of the
sweep. The drive is swept in 1 dB steps from half to 3.16 times the drive
for 1 Vppd, so each figure is a step of the sweep and not an
interpolation. The figures come from run R5, on the extracted layout,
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
     - 44.5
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
     - 3.93
     - 4.41
     - 5.00
     - us
     - extracted layout
   * - Same, over 30 mismatch samples at ss_cold
     - 4.92
     -
     - 5.10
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
     - 3.25
     - 3.84
     - 4.32
     - us
     - extracted layout

The limit of the specification is 10 us for both the settled output and
`ready`, with `ready` never ahead of the settled output. A wake-up with both
outputs and inputs starting at vdda settles within 4.93 us, and one whose
`enable` is dropped 2 us in and raised again within 4.98 us of the second
edge (run R1). `enable` low or `rst_n` low clears every register at once,
with or without a clock, and `ready`, `bias_en` and `startup` fall within a
few nanoseconds. The clock may stop while `enable` is low.

`ready` counts clock cycles from `enable` and does not sense the supplies.
With `enable` high while vdda ramps, or with vdda rising after vccd, `ready`
rises before the output is valid, so `enable` or `rst_n` must be held low
until vdda and vccd are both within 1.62 to 1.98 V.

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
where the output stage's local loop has its least margin, and at ff_hot,
where the main loop crosses over highest, in both gain modes. Every sample
keeps both loops above 50 degrees and the differential gain margin above
10 dB.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure over 30 samples
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Output-device Iq, least and greatest
     - 13.7 to 20.7
     - 11.3 to 20.1
     - 15.8 to 21.7
     - uA
   * - Output offset, mean less and plus 3 sigma
     - -3.45 to 3.59
     - -3.47 to 3.59
     - -3.49 to 3.67
     - mV
   * - Differential phase margin, least and greatest
     -
     - 53.9 to 60.6
     - 64.5 to 68.4
     - deg
   * - Common-mode phase margin, least and greatest
     -
     - 64.1 to 69.2
     - 72.9 to 73.9
     - deg
   * - Differential gain margin, least and greatest
     -
     - 12.3 to 15.6
     - 17.4 to 19.8
     - dB
   * - Differential phase margin, low gain, least and greatest
     -
     - 53.7 to 57.9
     - 57.7 to 63.1
     - deg
   * - Common-mode phase margin, low gain, least and greatest
     -
     - 67.9 to 71.2
     - 73.1 to 75.0
     - deg
   * - Differential gain margin, low gain, least and greatest
     -
     - 13.4 to 16.7
     - 14.6 to 17.4
     - dB

A second seed and 100 samples at ss_cold are recorded in the gainwake-tia
mismatch records, made by ``make mismatch-records`` at commit 18da616, whose
circuit is that of run R1. With the second seed the offset is -3.19 to
3.49 mV (3 sigma) and the output-device Iq 10.8 to 20.9 uA, and with
100 samples -3.58 to 3.55 mV and 9.8 to 21.0 uA.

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
     - 453.5
     - 453.0
     - 352.8
     - 352.5
     - 616.3
     - 615.7
   * - Bandwidth error (%), limit 10
     - 0.112
     -
     - 0.094
     -
     - 0.098
     -
   * - Transimpedance at 2 MHz (dBohm)
     - 81.23
     - 81.28
     - 79.93
     - 79.97
     - 82.49
     - 82.56
   * - Transimpedance error at 2 MHz (%), limit 10
     - 0.61
     -
     - 0.50
     -
     - 0.73
     -
   * - Low-gain -3 dB bandwidth (kHz)
     - 965
     - 964
     - 711
     - 710
     - 1497
     - 1501
   * - Low-gain bandwidth error (%), limit 10
     - 0.11
     -
     - 0.24
     -
     - 0.27
     -
   * - Noise at 100 kHz (pA/rtHz)
     - 0.574
     - 0.574
     - 0.480
     - 0.480
     - 0.685
     - 0.686
   * - THD at 1 Vppd, 50 kHz (dB)
     - -89.1
     - -88.7
     - -98.5
     - -97.9
     - -78.5
     - -77.3

The circuit columns come from the extracted layout. The transimpedance error
at 2 MHz is the relative difference of the two magnitudes. There the
amplifier's own gain sets the transimpedance, so a model with
half the fitted gm1 or gm2 misses the row (design note 24). The model's THD
is 0.5 to 1.2 dB lower than the circuit's. The model takes the common mode
as held, so it has no even-order products or common-mode shifts. At tt the
fit gives 9.59 pF for Cc and 2230 ohm for Rz. Over the corners the fitted
lag pair lies at 0.54 to 0.79 MHz (pole) and 0.93 to 1.38 MHz (zero).

11.1 In-band tone under a blocker
---------------------------------

A strong out-of-band blocker must leave the gain of an in-band tone in
place. The sign-off blocker bench drives a 1 uA differential tone at 50 kHz
with and without a 50 uA differential blocker at 2 MHz, and compares the
tone at the output over the last 40 us of 50 us. The table gives the
change of the tone and the shift of the mean differential output from
run R1, on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 14 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Unit
   * - Tone change, 80 kohm
     - 0.23
     - 0.28
     - 0.05
     - -0.5 to 0.5
     - dB
   * - Output offset shift, 80 kohm
     - 0.31
     - 0.40
     - 0.24
     - none
     - mV
   * - Tone change, 20 kohm
     - 0.11
     - 0.23
     - -0.34
     - -0.5 to 0.5
     - dB
   * - Output offset shift, 20 kohm
     - 0.26
     - 0.29
     - 0.21
     - none
     - mV

Before the fold clamps were added the tone rose 1.09 dB at tt in the
default mode (design note 39). The bench is run on the nominal circuit
only, with no mismatch samples.

Out-of-band blockers were swept on the model fitted at tt, with a 0.2 uA
tone at 100 kHz and blockers from 0.5 to 20 MHz and from 1 to 100 uA of
differential current (run R4). The in-band gain moves by more than 1 dB at
9 of the 110 points, for blockers of 50 uA or more at 0.5 and 0.7 MHz,
70 uA or more at 1 MHz and 100 uA at 1.5 MHz. At those points the output
clips, and the blocker's own output is less than a quarter of its linear
value. At every other point the gain moves by 0.52 dB or less. The same run
also takes the sign-off bench's case at tt on transistors, with the
extracted layout, and on the model. The tone rises 0.23 dB on transistors,
as in run R1, and 0.05 dB in the model, with a blocker output of 0.197 V
against 0.186 V. The model lumps the first stage into one node and so
leaves out the folding nodes, where design note 39 places the cause of the
change. The sweeps, the intermodulation of two blockers and the linearity
over output level are recorded in the gainwake-tia blocker records. Those
records are too long for CI and come from the model, apart from the one
transistor-level case.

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
dummies. Cc is drawn as a 3 x 2 array of 27.5 um MIM units on each side,
and each folding node carries its own clamp device. The core measures
391.6 x 208.7 um (81,724 um^2), has zero DRC errors with Magic's rules and
with the kit's KLayout deck, and matches its schematic in LVS with
90 devices and 18 ports (run R2). It grew from 330.4 x 208.7 um
(68,967 um^2) because each class-AB cell is one MIM column wider. With the
extracted core the bandwidth is 352 kHz at ss_cold, 453 kHz at tt and
616 kHz at ff_hot, as in run R1, and a crossed unit of the input pair
planted in the layout is caught by LVS. The run does not check antenna
rules, and its extraction holds wiring capacitance (2528 fF) but no wiring
resistance. The bias block and the feedback networks, the low-gain switch
and its components included, are not drawn in this release, so their area
is not included.

.. figure:: tia_core_layout.png

   Drawn amplifier core, from the GDS that sign-off writes when it extracts
   the core (``make layout-picture`` at commit 96453c6).

14. Limits out of reach
=======================

Every row of the specification and every project row, the low-gain and
blocker rows included, is met at every corner it is held at, including both
stretch rows. Run R1 meets 71 of 71 rows and run R2 its one row. No limit
is out of reach.

15. Runs
========

The figures of this datasheet come from the runs below. Commit 18da616
changes no netlist, layout or bench of 96453c6, so runs R3 to R5 simulate
the circuit of run R1.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - Commit and contents
   * - R1
     - ``signoff run signoff/tia.toml``
     - 96453c6: all 71 rows at every corner in both gain modes, mismatch
       samples included, on the extracted core (the cmfb break and the
       output-stage HD3 on the schematic), with the model, the sequencer's
       testbench, the flow and 4 planted faults, all caught
   * - R2
     - ``signoff run signoff/core.toml``
     - 96453c6: DRC (Magic and KLayout), LVS, area and bandwidth of the
       drawn core, and 1 planted layout fault, caught
   * - R3
     - ``make datasheet-plots``
     - 18da616: the plots of sections 5, 8 and 10, listed in the
       gainwake-tia datasheet figures
   * - R4
     - ``make blocker-sweeps``
     - 18da616: the blocker records and their plot
   * - R5
     - ``make input-range``
     - 18da616: the input range records of section 7
