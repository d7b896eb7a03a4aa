# ------------------------------------------------------------------
# Makefile
# Build, characterise and test gainwake-tia
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := xschem/xschemrc
CELLS    := tia_bias tia_fc tia_classab tia_cmfb tia_fbnet
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists core layout cosim characterise test unit clean mismatch-records layout-picture \
        datasheet-plots datasheet-tables blocker-sweeps input-range

all: netlists core layout cosim

# ------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 on a cold start without ~/.xschem, and parallel runs need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@test -s $@

# ------------------------------------------------------------------
# Amplifier core: schematic and layout
# ------------------------------------------------------------------

CORE_CELLS := tia_fc tia_classab tia_cmfb
CORE_NET   := build/core/tia_core.spice
CORE_MAG   := build/layout/tia_core.mag
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

core: $(CORE_NET)

# the drawn core's schematic: its three leaf cells and the level that wires them
$(CORE_NET): $(CORE_CELLS:%=build/xschem/%.spice) spice/tia_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

layout: $(CORE_MAG)

# The blocks run one after another, because they share the generated device
# cells; Magic exits 0 on a script error, so each run must leave its cell.
$(CORE_MAG): $(CORE_CELLS:%=layout/%.tcl) layout/tia_core.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag
	for cell in $(CORE_CELLS) tia_core; do \
	    (cd $(@D) && $(MAGIC) ../../layout/$$cell.tcl > $$cell.log 2>&1) || exit 1; \
	    test -s $(@D)/$$cell.mag || { cat $(@D)/$$cell.log; exit 1; }; \
	done

# ------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------

COSIM_VVP := build/cosim/tia_seq.vvp

cosim: $(COSIM_VVP)

# d_cosim loads the .vvp through ivlng.so, so the module must be the only top
$(COSIM_VVP): rtl/tia_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tia_seq -o $@ $<

# ------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------

setup:
	tools/setup

characterise: setup all
	signoff run signoff/core.toml
	signoff run signoff/tia.toml

unit: setup all
	$(PYTHON) -m pytest -q tests

test: unit characterise

# ------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------

# Both runs are recorded whatever they show, so a missed row stays on record.
OFFSET_SEED2 := signoff sim signoff/tia.toml offset --corner ss_cold --seed 2 --out build/records/offset_seed2
OFFSET_100   := signoff sim signoff/tia.toml offset --corner ss_cold --samples 100 --out build/records/offset_100

mismatch-records: setup all
	$(OFFSET_SEED2)
	$(OFFSET_100)
	$(PYTHON) scripts/record_runs.py --out doc/mismatch_runs.rst \
	    --title "gainwake-tia mismatch records" \
	    --intro "Offset and output-stage Iq at ss, 1.62 V, -40 C, with the core extracted from its layout and the bias block and feedback networks from their schematics, once with a second mismatch seed and once with 100 samples. Both runs are made by make mismatch-records outside CI, and every row is recorded whether met or missed. The status column is the wording of the sign-off command, which says on the schematic for every configuration of kind models, the extracted core included." \
	    "Second seed, 30 samples=$(OFFSET_SEED2)=build/records/offset_seed2/spec/table.md" \
	    "Seed 1, 100 samples=$(OFFSET_100)=build/records/offset_100/spec/table.md"

# Blocker and linearity sweeps on the model fitted at tt, with one case on
# transistors; about 5 minutes, mostly on one core.
BLOCKER_RUN := build/blocker/model_tt

blocker-sweeps: setup all
	rm -rf $(BLOCKER_RUN)
	signoff sim signoff/tia.toml model --corner tt -j 2 --out $(BLOCKER_RUN)
	$(PYTHON) -m model.blockers --run $(BLOCKER_RUN) \
	    --record doc/blocker_sweeps.rst --plot doc/blocker_sweeps.png

# Input range in both gain modes at the three corners, recorded whatever it shows
RANGE_RUNS := tt:0 ss_cold:0 ff_hot:0 tt:1 ss_cold:1 ff_hot:1
range_cmd   = $(strip signoff sim signoff/tia.toml input_range --corner $(1) $(if $(filter 1,$(2)),--at gain_lo=1)) --out build/records/range_$(1)_$(2)
range_mode  = $(if $(filter 1,$(2)),20 kohm (gain_lo high),80 kohm (gain_lo low))

input-range: setup all
	$(foreach run,$(RANGE_RUNS),$(call range_cmd,$(word 1,$(subst :, ,$(run))),$(word 2,$(subst :, ,$(run)))) &&) true
	$(PYTHON) scripts/input_range.py record --out doc/input_range.rst \
	    --intro "Largest 50 kHz differential input current, in peak amplitude, for which the THD stays at or below -46 dB and the gain within 1 % of its small-signal value at 50 kHz, at every drive level up to it. The drive is swept in 1 dB steps from half to 3.16 times the drive for 1 Vppd at each corner, so each figure is the largest level of the sweep that holds. The core is extracted from its layout, the bias block and feedback networks are their schematics. The runs are made by make input-range outside CI." \
	    $(foreach run,$(RANGE_RUNS),"$(word 1,$(subst :, ,$(run)))=$(call range_mode,,$(word 2,$(subst :, ,$(run))))=$(call range_cmd,$(word 1,$(subst :, ,$(run))),$(word 2,$(subst :, ,$(run))))=build/records/range_$(word 1,$(subst :, ,$(run)))_$(word 2,$(subst :, ,$(run)))")

# The picture of the drawn core in the docs, from the GDS that sign-off writes
PYTHON_EXE ?= python3

layout-picture: setup all
	signoff extract signoff/core.toml tia_core
	$(PYTHON_EXE) scripts/layout_png.py build/extracted/tia_core.gds tia_core doc/tia_core_layout.png

# The datasheet's plots: bench runs of the extracted core, then the PNGs and their list
datasheet-plots: setup all
	$(PYTHON) scripts/datasheet_plots.py simulate --runs build/plots
	$(PYTHON) scripts/datasheet_plots.py plot --runs build/plots --out doc/figures

# The datasheet's tables, from the folder that a whole signoff run of tia.toml leaves
datasheet-tables:
	$(PYTHON) scripts/datasheet_tables.py --out doc/datasheet_tables.rst \
	    "signoff run signoff/tia.toml=build/signoff/tia"

clean:
	rm -rf build
