# gainwake-tia

gainwake-tia is a power-gated, fully differential baseband transimpedance
amplifier for the I or Q path of a mixer-first wake-up receiver on SKY130. It
takes the differential current of a passive mixer and gives 80 kohm
(98 dBohm) with more than 250 kHz of bandwidth from 1.62 V to 1.98 V and
-40 C to 85 C. Between listening windows it drops to leakage, and an enable
pin, a ready pin and a 2 MHz wake-up sequencer give it a defined wake-up. It
is delivered as a hard macro.

The amplifier is a two-stage Miller design. A pMOS-input folded cascode
drives a class-AB common-source output stage on each side, whose two error
amplifiers set the quiescent current by replica ratio, hold off crossover
distortion and lower the output resistance by their loop gain. Resistive
averaging common-mode feedback holds the outputs at the bench voltage `vcm`,
and a 40 kohm res_high_po in parallel with 10 pF of cap_mim_m3_1 closes the
loop on each side.

## 1. Block diagram

```
            +---------------- tia_fbnet (40k || 10p) ----------------+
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
| enable | input | listen request, asynchronous |
| ready | output | high once the output is valid, 14 clock cycles after the bias is enabled |

## 3. Results

Each row is simulated at the three corners of the specification (tt 1.8 V
27 C; ss 1.62 V -40 C, resistors and capacitors high; ff 1.98 V 85 C, low),
twice. The extracted figures (ext) come from the sign-off run
`signoff run signoff/tia.toml` of commit f0e9465, in which the amplifier
core is the netlist that sign-off extracts from the drawn layout
(capacitance only) and the bias block and feedback networks are their
schematics. The schematic figures (sch) come from
`signoff sim signoff/tia.toml BENCH ... --schematic`, in which the core is
its xschem leaf cells, with junction areas and the drawn finger counts,
wired by `spice/tia_core.spice`. The sch figures of the benches of the
whole macro (wake-up, ready, bias at ready, macro transimpedance and
power-down) were run at commit c5385fc, after the kit's standard cells
were put between the sequencer and the bias block. The other sch figures
were run at commit 44eef44; the circuits and benches behind them have not
changed since. Sign-off words every row of a configuration of kind models
as met "on the schematic", the extracted core included. The datasheet
(`doc/datasheet.rst`) gives the same figures as minimum, typical and
maximum, with the wake-up timing, power-down, mismatch, the model and the
sequencer's logic.

| Figure | Limit | tt sch | tt ext | ss sch | ss ext | ff sch | ff ext |
|---|---|---|---|---|---|---|---|
| Transimpedance at 10 kHz (dBohm) | 95 to 100 | 98.06 | 98.06 | 98.84 | 98.84 | 97.05 | 97.06 |
| -3 dB bandwidth (kHz) | >= 250 | 445 | 446 | 350 | 351 | 599 | 598 |
| Input current noise at 100 kHz (pA/rtHz) | <= 1.0 | 0.70 | 0.70 | 0.59 | 0.59 | 0.82 | 0.82 |
| THD at 1 Vppd, 50 kHz (dB) | <= -46 (stretch -55) | -78.3 | -80.0 | -85.3 | -87.2 | -62.4 | -67.3 |
| Output offset, 3 sigma of 30 samples (mV) | +/-10 (stretch) | -7.5 to 8.0 | -7.9 to 7.3 | -7.6 to 8.1 | -8.0 to 7.4 | -7.5 to 8.0 | -7.8 to 7.3 |
| Active power (uW) | <= 250 at tt | 218.8 | 219.3 | | | | |
| Power-down vdda current (nA) | <= 200 at ff | | | | | 0.51 | 0.58 |
| Power-down vccd current (nA) | none | | | | | 0.72 | 0.72 |
| Enable to output within 1 % (us) | <= 10 | 4.31 | 4.31 | 4.55 | 4.58 | 3.85 | 3.87 |
| Ready after the settled output (us) | >= 0 | 3.94 | 3.94 | 3.70 | 3.67 | 4.40 | 4.38 |
| Bias branch at ready / design | >= 0.5 | 0.98 | 0.98 | 0.94 | 0.94 | 1.00 | 1.00 |
| Macro transimpedance after wake-up (dBohm) | 95 to 100 | 98.01 | 98.01 | 98.76 | 98.76 | 97.03 | 97.03 |
| Differential phase margin (deg) | >= 50 | 68.9 | 61.6 | 60.3 | 52.6 | 67.8 | 68.4 |
| Common-mode phase margin (deg) | >= 50 | 72.5 | 66.4 | 65.9 | 59.1 | 75.0 | 71.2 |
| Model bandwidth against the circuit (%) | <= 10 | | 0.019 | | 0.013 | | 0.023 |

The offset rows at ss and ff are the project's stretch rows beside the
specification's one at tt. The project's own rows, from the design review,
follow.

| Figure | Limit | tt sch | tt ext | ss sch | ss ext | ff sch | ff ext |
|---|---|---|---|---|---|---|---|
| Enable to ready (us) | <= 10 | 8.25 | 8.25 | 8.25 | 8.25 | 8.25 | 8.25 |
| Wake-up from outputs and inputs at vdda (us) | <= 10 | 4.17 | 4.18 | 4.34 | 4.38 | 3.74 | 3.76 |
| Wake-up after an aborted one (us) | <= 10 | 4.31 | 4.31 | 4.54 | 4.58 | 3.85 | 3.87 |
| Wake-up over 30 mismatch samples (us) | <= 10 | | | 4.49 to 4.60 | 4.57 to 4.66 | | |
| Smallest V_DS - V_DSAT, core and bias (mV) | >= 50 | 78.8 | 77.9 | 59.3 | 59.8 | 65.4 | 63.9 |
| Differential gain margin (dB) | >= 10 | 18.8 | 16.6 | 14.4 | 12.9 | 18.0 | 17.2 |
| Common-mode gain margin (dB) | >= 10 | 19.3 | 17.2 | 15.2 | 13.9 | 22.5 | 20.1 |
| Ringing after input and output-wire steps (% of step) | <= 1 | 0.031 | 0.032 | 0.139 | 0.135 | 0.056 | 0.056 |
| Output-device Iq over 30 samples (uA) | 6 to 24 | 13.7 to 20.6 | 13.1 to 19.2 | 12.2 to 20.9 | 10.7 to 17.8 | 14.9 to 20.7 | 15.0 to 20.9 |
| Open-loop HD3 of one output stage at 33 uA peak (dB) | <= -32 | -38.5 | | -46.2 | | -33.5 | |
| Common-mode phase margin, cmfb break (deg) | >= 50 | 68.1 | | 73.1 | | 63.0 | |
| Common-mode gain margin, cmfb break (dB) | >= 10 | 17.2 | | 20.6 | | 14.3 | |
| Feedback-network noise over 4kT/R | 0.95 to 1.05 | 1.00 | | | | | |

The sequencer is judged once, by its own benches in the same sign-off run
of commit f0e9465. The testbench and the reset test run the RTL in Icarus,
and the flow times the routed layout at the slow and fast Liberty corners
of sky130_fd_sc_hd with a 5 % derate.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Testbench failures | 0 | 0 | RTL |
| Unknown outputs in reset | 0 | 0 | RTL |
| Worst setup slack (ns) | >= 0 | 395.9 | routed layout |
| Worst hold slack (ns) | >= 0 | 0.152 | routed layout |
| Routing, DRC and antenna violations | 0 | 0 | routed layout |

The drawn core is signed off on its own by `signoff run signoff/core.toml`:
zero DRC errors in Magic's rules and the kit's KLayout deck, an LVS match
(80 devices and 18 ports), and the TIA's -3 dB bandwidth with the extracted
core of 446 kHz at tt, 351 kHz at ss and 598 kHz at ff (`core_bandwidth`,
at least 250 kHz). The core measures 330.4 x 163.9 um, 54,151 um^2, as
sign-off's LVS reports it.

The stability bench breaks the loops on the extracted core at two places:
at the output wire of each class-AB stage, between the drain node `d` and
`out`, which the drawn core keeps apart because that wire is drawn in the
rmetal1 layer, and at the core's inputs. The phase and gain margins, the
crossovers and the ringing in the tables come from those breaks. The cmfb
net lies inside the drawn core, where no source can be put in series, so
the common-mode loop broken on `cmfb` (bench `stability_cmfb`) stays on the
schematic cells. So does the open-loop HD3 of one output stage
(`classab_hd3`), because the drawn core holds both stages, and the
feedback-network noise, whose network is not drawn. The design notes
explain why the margins are read as the angle between the return ratio and
-1.

The Iq and offset rows were also run at ss, -40 C with a second mismatch
seed (Iq 11.9 to 18.2 uA) and with 100 samples (Iq 10.7 to 19.5 uA), on the
extracted core, by `make mismatch-records`, which writes the runs and their
tables to the gainwake-tia mismatch records.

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
Five targets run outside CI and write their results into the docs:
`make mismatch-records` (offset and Iq with a second seed and with 100
samples), `make layout-picture` (the picture of the drawn core),
`make blocker-sweeps` (out-of-band blockers, intermodulation and linearity
on the behavioural model fitted at tt, with one blocker case on
transistors, written to the gainwake-tia blocker records in about
three minutes), `make datasheet-plots` (the datasheet's plots in
`doc/figures/`, from bench runs of the extracted core, and their list) and
`make datasheet-tables` (the datasheet's tables over the corners in
`doc/datasheet_tables.rst`, from the folder of the last whole sign-off run).

The behavioural model in `model/` is the differential half circuit of the
amplifier, with the two stages, Cc and Rz, the feedback networks and the
bench loads. The sign-off bench `model` fits it at each corner to small
block runs on the same netlists (the stages' admittances and noise
currents, their large-signal curves and the feedback network's
admittances), runs the closed-loop TIA on transistors beside it and prints
both sets of figures, `model_...` and `sim_...`, with the bandwidth error
of row `model_bandwidth`.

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
row is met at every corner, and `signoff/pending` holds no row. The bias
block and the feedback networks are not drawn in this release.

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
| `doc/` | the datasheet and its generated tables and plots, design notes, design review, the corner-crossing runs, the mismatch and blocker records, the core picture and the blocker plot |
