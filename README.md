# gainwake-tia

gainwake-tia is a power-gated, fully differential baseband transimpedance
amplifier for the I or Q path of a mixer-first wake-up receiver on SKY130. It
takes the differential current of a passive mixer and gives 80 kohm
(98 dBohm) with more than 250 kHz of bandwidth from 1.62 V to 1.98 V and
-40 C to 85 C. Between listening windows it drops to leakage, and an enable
pin, a ready pin and a 2 MHz wake-up sequencer give it a defined wake-up. It
is delivered as a hard macro. A second setting, chosen by the `gain_lo` pin,
gives 20 kohm (86 dBohm) for strong signals.

The amplifier is a two-stage Miller design. A pMOS-input folded cascode
drives a class-AB common-source output stage on each side, whose two error
amplifiers set the quiescent current by replica ratio, hold off crossover
distortion and lower the output resistance by their loop gain. Miller
compensation uses 9.6 pF of MIM capacitance with a 2.2 kohm nulling
resistor, and a diode-connected clamp on each folding node keeps the input
pair out of triode when a strong blocker steers it. Resistive
averaging common-mode feedback holds the outputs at the bench voltage `vcm`,
and a 40 kohm res_high_po in parallel with 10 pF of cap_mim_m3_1 closes the
loop on each side. In the low-gain mode an nMOS switch at the input end of
each feedback network adds 13.33 kohm of res_high_po and 10 pF of
cap_mim_m3_1 in parallel with the 40 kohm and 10 pF.

## 1. Block diagram

```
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
  ibias --> tia_bias --> vbp vbpc vbnc vbn vbcm vrab vbea, en/enb, hold/holdb
  clk, rst_n, enable --> tia_seq (d_cosim) --> bias_en, startup --> tia_bias
                                           --> ready
  gain_lo --> buf_1 --> and2_1 with bias_en --> switch gates of both tia_fbnet
```

## 2. Pins

The macro pins of `spice/tia_macro.spice` are listed below. Both supplies
share the 1.62 to 1.98 V range.

| Pin | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog supply |
| vccd, vssd | supply | sequencer supply; the sequencer is a d_cosim model whose pins and outputs pass through the kit's standard cells (sky130_fd_sc_hd buffers) on `vccd` |
| inp, inn | input | mixer current, common mode 0.6 V |
| outp, outn | output | differential voltage, common mode 0.6 V |
| vcm | input | 0.6 V common-mode reference |
| ibias | input | 5 uA reference current sunk by the pin |
| clk | input | 2 MHz |
| rst_n | input | asynchronous reset, active low |
| enable | input | listen request, asynchronous; held low until both supplies are within range |
| gain_lo | input | low gain (20 kohm) when high, 80 kohm when low; on `vccd` through sky130_fd_sc_hd__buf_1, then and2_1 with `bias_en`, so the switches are off in power-down |
| ready | output | high once the output is valid, after a wake-up begun with both supplies in range; 14 clock cycles after the bias is enabled |

## 3. Results

Each row is simulated at the three corners of the specification (tt 1.8 V
27 C; ss 1.62 V -40 C, resistors and capacitors high; ff 1.98 V 85 C, low).
Every figure below comes from the sign-off run `signoff run
signoff/tia.toml` of commit 96453c6, which ends SIGNOFF PASS. In that run
the amplifier core is the netlist that sign-off extracts from the drawn
layout (capacitance only), and the bias block and feedback networks are
their schematics. The rows marked sch break a loop or a stage inside the
drawn core, or judge the feedback network alone, so they run on the
schematic cells. Sign-off words every row of a configuration of kind
models as met "on the schematic", the extracted core included. The
schematic figures of earlier releases are not repeated, because the core
has been resized and redrawn since and the whole set was not run again on
the schematic. The datasheet (`doc/datasheet.rst`) gives the same figures
as minimum, typical and maximum, and the gainwake-tia figures over corners
(`doc/datasheet_tables.rst`, generated from the same run) list every row.

The rows of the specification are given first, in the default mode
(`gain_lo` low).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Transimpedance at 10 kHz (dBohm) | 95 to 100 | 98.06 | 98.84 | 97.06 |
| -3 dB bandwidth (kHz) | >= 250 | 453 | 352 | 616 |
| Input current noise at 100 kHz (pA/rtHz) | <= 1.0 | 0.57 | 0.48 | 0.69 |
| THD at 1 Vppd, 50 kHz (dB) | <= -46 (stretch -55) | -88.7 | -97.9 | -77.3 |
| Output offset, 3 sigma of 30 samples (mV) | +/-10 | -3.4 to 3.6 |  |  |
| Output offset, 3 sigma of 30 samples, ss (mV) | +/-10 (stretch) |  | -3.5 to 3.6 |  |
| Output offset, 3 sigma of 30 samples, ff (mV) | +/-10 (stretch) |  |  | -3.5 to 3.7 |
| Active power (uW) | <= 250 at tt | 216.3 |  |  |
| Power-down vdda current (nA) | <= 200 at ff |  |  | 0.58 |
| Power-down vccd current (nA) | none | | | 0.87 |
| Enable to output within 1 % (us) | <= 10 | 4.41 | 5.00 | 3.93 |
| Ready after the settled output (us) | >= 0 | 3.84 | 3.25 | 4.32 |
| Bias branch at ready / design | >= 0.5 | 0.99 | 0.97 | 1.00 |
| Macro transimpedance after wake-up (dBohm) | 95 to 100 | 98.02 | 98.76 | 97.04 |
| Differential phase margin (deg) | >= 50 | 64.4 | 57.2 | 66.7 |
| Common-mode phase margin (deg) | >= 50 | 71.0 | 66.5 | 73.3 |
| Model bandwidth against the circuit (%) | <= 10 | 0.11 | 0.09 | 0.10 |

The offset rows at ss and ff are the project's stretch rows beside the
specification's one at tt. The vccd current in power-down has no limit.
The project's own rows, from the design review, follow in the default mode.
The supply-rejection figures at 1 MHz are printed by the same bench and have
no row.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Enable to ready (us) | <= 10 | 8.25 | 8.25 | 8.25 |
| Wake-up from outputs and inputs at vdda (us) | <= 10 | 4.29 | 4.93 | 3.83 |
| Wake-up after an aborted one (us) | <= 10 | 4.41 | 4.98 | 3.93 |
| Wake-up over 30 mismatch samples (us) | <= 10 |  | 4.92 to 5.10 |  |
| Smallest V_DS - V_DSAT, core and bias (mV) | >= 50 | 73.1 | 64.8 | 56.7 |
| Differential gain margin (dB) | >= 10 | 17.8 | 13.9 | 18.6 |
| Common-mode gain margin (dB) | >= 10 | 19.9 | 16.8 | 22.4 |
| Differential phase margin over 30 samples (deg) | >= 50 |  | 53.9 to 60.6 | 64.5 to 68.4 |
| Differential gain margin over 30 samples (dB) | >= 10 |  | 12.3 to 15.6 | 17.4 to 19.8 |
| Common-mode phase margin over 30 samples (deg) | >= 50 |  | 64.1 to 69.2 | 72.9 to 73.9 |
| Differential phase margin, passives crossed (deg) | >= 50 |  | 56.5 | 69.1 |
| Common-mode phase margin, passives crossed (deg) | >= 50 |  | 65.4 | 74.1 |
| Differential gain margin, passives crossed (dB) | >= 10 |  | 13.5 | 18.6 |
| Common-mode gain margin, passives crossed (dB) | >= 10 |  | 16.2 | 23.0 |
| Ringing after input and output-wire steps (% of step) | <= 1 | 0.052 | 0.112 | 0.082 |
| Output-device Iq over 30 samples, least (uA) | >= 6 | 13.7 to 17.5 | 11.3 to 15.5 | 15.8 to 19.4 |
| Output-device Iq over 30 samples, greatest (uA) | <= 24 | 15.0 to 20.7 | 12.9 to 20.1 | 16.9 to 21.7 |
| Open-loop HD3 of one output stage at 33 uA peak (dB), sch | <= -32 | -46.8 | -37.8 | -39.4 |
| Common-mode phase margin, cmfb break (deg), sch | >= 50 | 71.2 | 75.2 | 67.5 |
| Common-mode gain margin, cmfb break (dB), sch | >= 10 | 19.8 | 27.2 | 15.4 |
| Feedback-network noise over 4kT/R, sch | 0.95 to 1.05 | 1.00 |  |  |
| Common-mode rejection of vdda at 10 kHz (dB) | >= 20 | 31.2 | 39.5 | 30.2 |
| Differential rejection of vdda at 10 kHz, 30 samples (dB) | >= 40 | 54.2 to 80.3 | 52.7 to 79.8 | 54.5 to 80.2 |
| Common-mode rejection of vdda at 1 MHz (dB) | none | 12.3 | 10.2 | 14.6 |
| Differential rejection of vdda at 1 MHz, 30 samples (dB) | none | 38.0 to 70.1 | 40.7 to 60.2 | 33.5 to 55.3 |
| Model transimpedance at 2 MHz against the circuit (%) | <= 10 | 0.61 | 0.50 | 0.73 |
| Tone change under a 50 uA blocker at 2 MHz (dB) | -0.5 to 0.5 | 0.23 | 0.28 | 0.05 |
| Output offset shift under that blocker (mV) | none | 0.31 | 0.40 | 0.24 |

The low-gain rows below are the project's own, from the same benches run
with `gain_lo` high (each row's `at` in `signoff/tia.toml`). The gain-step
rows run the whole macro through its wake-up and toggle `gain_lo` with a
5 uA input, in both directions.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Transimpedance at 10 kHz (dBohm) | 83 to 88 | 86.02 | 86.84 | 84.99 |
| -3 dB bandwidth (kHz) | >= 250 | 964 | 710 | 1501 |
| Peaking above the 10 kHz gain (dB) | <= 1 | 0.00 | 0.00 | 0.00 |
| Input current noise at 100 kHz (pA/rtHz) | <= 2 | 1.56 | 1.27 | 1.94 |
| THD at 1 Vppd, 50 kHz (dB) | <= -46 | -82.0 | -90.9 | -64.7 |
| Differential phase margin (deg) | >= 50 | 60.5 | 55.9 | 60.8 |
| Common-mode phase margin (deg) | >= 50 | 72.9 | 69.5 | 74.1 |
| Differential gain margin (dB) | >= 10 | 18.5 | 15.0 | 16.0 |
| Common-mode gain margin (dB) | >= 10 | 22.1 | 19.0 | 24.6 |
| Differential phase margin over 30 samples (deg) | >= 50 |  | 53.7 to 57.9 | 57.7 to 63.1 |
| Common-mode phase margin over 30 samples (deg) | >= 50 |  | 67.9 to 71.2 | 73.1 to 75.0 |
| Differential gain margin over 30 samples (dB) | >= 10 |  | 13.4 to 16.7 | 14.6 to 17.4 |
| Differential, common-mode phase margin, vdda and vccd at 1.62 V (deg) | >= 50 |  |  | 59.8, 74.0 |
| Differential, common-mode gain margin, vdda and vccd at 1.62 V (dB) | >= 10 |  |  | 15.6, 25.0 |
| Differential, common-mode phase margin, passives crossed (deg) | >= 50 |  | 54.9, 69.0 | 63.8, 74.6 |
| Differential, common-mode gain margin, passives crossed (dB) | >= 10 |  | 14.8, 18.6 | 16.3, 25.1 |
| Settling to 1 % after gain_lo rises (us) | <= 10 | 0.84 | 0.62 | 0.80 |
| Settling to 1 % after gain_lo falls (us) | <= 10 | 1.51 | 1.97 | 1.03 |
| Model low-gain bandwidth against the circuit (%) | <= 10 | 0.11 | 0.24 | 0.27 |
| Tone change under a 50 uA blocker at 2 MHz (dB) | -0.5 to 0.5 | 0.11 | 0.23 | -0.34 |
| Output offset shift under that blocker (mV) | none | 0.26 | 0.29 | 0.21 |

The sequencer is judged once, by its own benches in the same sign-off run.
The testbench and the reset test run the RTL in Icarus, and the flow times
the routed layout at the slow and fast Liberty corners of sky130_fd_sc_hd
with a 5 % derate.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Testbench failures | 0 | 0 | RTL |
| Unknown outputs in reset | 0 | 0 | RTL |
| Worst setup slack (ns) | >= 0 | 395.9 | routed layout |
| Worst hold slack (ns) | >= 0 | 0.152 | routed layout |
| Routing, DRC and antenna violations | 0 | 0 | routed layout |

The same run applies the four planted faults of `tests/faults/` to copies
of the project (a feedback network on the wrong side, a one-flop
synchroniser, a doubled feedback capacitor and a gain switch held off in
one network), and each is caught by the row it names.

The drawn core is signed off on its own by `signoff run signoff/core.toml`
at commit 96453c6: zero DRC errors in Magic's rules and the kit's KLayout
deck, an LVS match (90 devices and 18 ports), the TIA's -3 dB bandwidth
with the extracted core of 453 kHz at tt, 352 kHz at ss and 616 kHz at ff
(`core_bandwidth`, at least 250 kHz), and the planted layout fault (one
input-pair unit crossed) caught by LVS. The core measures 391.6 x 208.7 um,
81,724 um^2, as sign-off reports it.

The stability bench breaks the loops on the extracted core at two places:
at the output wire of each class-AB stage, between the drain node `d` and
`out`, which the drawn core keeps apart because that wire is drawn in the
rmetal1 layer, and at the core's inputs. The phase and gain margins, the
crossovers and the ringing in the tables come from those breaks. The bench
`stability_crossed` runs the same deck with the resistors and capacitors
crossed, resistors high and MIM capacitors low at ss and the reverse at
ff, which sign-off's corners cannot express. The cmfb net lies inside the
drawn core, where no source can be put in series, so the common-mode loop
broken on `cmfb` (bench `stability_cmfb`) stays on the schematic cells. So
does the open-loop HD3 of one output stage (`classab_hd3`), because the
drawn core holds both stages, and the feedback-network noise, whose network
is not drawn. The design notes explain why the margins are read as the
angle between the return ratio and -1.

The stability rows with mismatch draw 30 samples at ss and at ff in both
gain modes, because the output stage's local loop has its least margin at
ss and the main loop its highest crossover at ff. The low-gain mode is also
run at ff with vdda and vccd at 1.62 V and with the passives crossed. The
closest of these is the differential margin at ss over 30 samples, 53.9
degrees in the default mode and 53.7 in the low-gain mode.

The bench `blocker` drives a 1 uA tone at 50 kHz through the mixer
capacitance under a 50 uA differential blocker at 2 MHz, runs 50 us with
and without the blocker, and fits the tone over the last two of its
periods. Its rows hold the tone's change within 0.5 dB in both modes, and
it prints the shift of the output offset beside it.

The input range, the largest 50 kHz input current for which THD stays at
or below -46 dB and the gain within 1 %, is 12.5 to 12.9 uA peak in the
default mode and 35.5 to 45.6 uA peak in the low-gain mode over the
corners (extracted core, `make input-range` at commit 18da616, recorded in
the gainwake-tia input range records).

![Drawn amplifier core](doc/tia_core_layout.png)

The picture is generated by `make layout-picture` from the GDS that
sign-off writes: the class-AB stages left and right, the folded cascode
between them, the routing channel below and the CMFB at the bottom, upside
down.

## 4. Set-up, build and tests

Two commands do everything on a fresh machine of this kind, set-up included:

| Command | What it does |
|---|---|
| `make characterise` | installs the packages, netlists the leaf cells, joins the core's schematic, draws the core with Magic, builds the sequencer for d_cosim, then runs `signoff run signoff/core.toml` and `signoff run signoff/tia.toml` |
| `make test` | the same build, the unit tests of the measurement scripts, the device probes, the model ranges, the behavioural model, the sequencer's d_cosim timing, testbench runner and flow report, and the datasheet generators (`pytest`), then both sign-off runs |

CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.
A whole `.ci/run` from a clean clone of commit 13974a3 took 10.2 minutes on
8 cores, with an empty HOME and only the system's directories on PATH. The
rows of `signoff/tia.toml` took 7.9 minutes of it and its four planted
faults 0.6, the unit tests 1.3 minutes and the whole of `signoff/core.toml`
half a minute, and the set-up and the build took the rest. With the usual
PATH, whose first `python3` is not the distribution's, both sign-off runs
of commit 96453c6 and the unit tests of commit f618870 passed in the
working tree, not in a clean clone. Read from the run folders' file times
of the sign-off run at commit 96453c6, the rows' simulations add up to
about 95 core minutes. The stability bench takes about 40 of them in 127
runs (four mismatch rows of 30 samples at two corners), the blocker bench 13 in six
runs of two minutes each (the longest single runs, which set the end of the
run), the wake-up benches 14 and the offset bench 9.

Six targets run outside CI and write their results into the docs:
`make mismatch-records` (offset and Iq with a second seed and with 100
samples), `make input-range` (the input range of both gain modes at the
three corners, written to the gainwake-tia input range records, in about
eleven minutes on one core), `make layout-picture` (the picture of the drawn core),
`make blocker-sweeps` (out-of-band blockers, intermodulation and linearity
on the behavioural model fitted at tt, with one blocker case on
transistors, written to the gainwake-tia blocker records in about
five minutes), `make datasheet-plots` (the datasheet's plots in
`doc/figures/`, from bench runs of the extracted core, and their list) and
`make datasheet-tables` (the datasheet's tables over the corners in
`doc/datasheet_tables.rst`, from the folder of the last whole sign-off run).

The behavioural model in `model/` is the differential half circuit of the
amplifier, with the two stages, Cc and Rz, the lag pair of the class-AB
error amplifiers, the feedback networks and the bench loads. The sign-off bench `model` fits it at each corner to small
block runs on the same netlists (the stages' admittances and noise
currents, their large-signal curves and the feedback network's
admittances in both gain modes), runs the closed-loop TIA on transistors
beside it and prints both sets of figures, `model_...` and `sim_...`, with
the errors of rows `model_bandwidth`, `model_tz_2m` (transimpedance at
2 MHz) and `model_bandwidth_lo` (low-gain bandwidth).

The project needs `signoff`, the sign-off command installed on this machine
kind. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is an open item listed in
`signoff/pending`. The other tools are ngspice 45 with XSPICE and its Icarus
co-simulation library, xschem, Magic with the kit's device generators,
netgen and KLayout (for sign-off's DRC and LVS, and KLayout's Python module
under `$PYTHON_EXE` for the picture), Icarus Verilog, OpenROAD and Yosys
with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`)
for the sequencer's flow, the sky130A PDK under `$PDK_ROOT` with
sky130_fd_sc_hd, make, patch, and Python 3 with NumPy, pytest and
matplotlib.

`tools/setup` installs make, patch and the distribution's python3-numpy,
python3-pytest and python3-matplotlib with apt, because the distribution's
`python3` refuses pip (PEP 668). Where another `python3` comes first on
PATH and lacks those packages, it installs them there with pip. No virtual
environment is made. `make test` and every sign-off bench then use the first
`python3` on PATH, so CI passes with the usual PATH and with only the
system's directories on it.

Sign-off renumbers the devices of an extracted netlist, so the benches that
read device currents or saturation margins run through `scripts/probes.py`,
which names each device by its schematic path and finds its drawn units by
their nets. Sign-off also runs ngspice with its model-parameter check off,
so `tests/test_model_ranges.py` takes the operating point of the whole TIA
at every corner with the check on, on the schematic and on the extracted
core.

## 5. Open items

The macro is built at transistor level, and its amplifier core is drawn
and signed off extracted. Every row of the specification and every project
row, the low-gain rows included, is met at every corner, and
`signoff/pending` holds no row. The bias block and the feedback networks
are not drawn in this release. The sequencer's own leakage in power-down
(design review, DR20) is not simulated, because the sequencer runs in
d_cosim; it comes with the hard macro, whose routed cells are simulated.
The design aimed at 55 degrees of phase margin with mismatch in both
modes, and the differential loop at ss over 30 samples reaches 53.9
degrees in the default mode and 53.7 in the low-gain mode (run of
commit 96453c6), so that aim is missed by about 1.3 degrees while the
rows' 50 degrees hold. The blocker's tone change is closest to its limit
at ff in the low-gain mode (-0.34 dB against 0.5 dB).

## 6. Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: tia_bias, tia_fc, tia_classab, tia_cmfb, tia_fbnet |
| `spice/` | tia_core, tia, tia_seq (the d_cosim model and its bridges) and tia_macro, hand-written |
| `layout/` | Magic scripts of the core: tia_fc, tia_classab, tia_cmfb and tia_core, which places and wires them |
| `rtl/tia_seq.sv` | wake-up sequencer |
| `verif/` | the sequencer's self-checking testbench, its reference model and the reset test |
| `flow/` | OpenROAD-flow-scripts settings, constraints and report script of the sequencer |
| `benches/` | ngspice testbenches and their shared fixture |
| `scripts/` | measurement scripts, the device-probe runner, the sequencer's runner and flow script, the records, the datasheet generators and the layout picture |
| `signoff/` | sign-off configuration, locked limits and open items |
| `tests/` | unit tests, their cases and the planted faults |
| `model/` | behavioural model: equations, fits, sign-off bench, time-domain model and blocker sweeps |
| `doc/` | the datasheet and its generated tables and plots, design notes, design review, the corner-crossing runs, the mismatch, blocker and input range records, the core picture and the blocker plot |
