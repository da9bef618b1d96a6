SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk

CELLS := jacur_opamp jacur_startup jacur_core_dn jacur_core_up jacur_sum jacur_trim jacur_icomp jacur_range jacur_core
NETLISTS := $(CELLS:%=build/spice/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists sim tc crossings plots plots-draw ripple ripple-draw dip dip-draw test unit layout layout-png drc lvs pex model flow
all: netlists layout build/cosim/jacur_sar.so build/spice/jacur_sar_cells.spice

CORNER ?= tt
TEMP ?=
VDD ?=
RIPPLE_MV ?=
RIPPLE_HZ ?=
RIPPLE_PHASE ?=
ACT ?= 0

# NETLISTS
netlists: $(NETLISTS)

# xschem can exit non-zero after writing a good netlist, so the file itself is checked.
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/spice $(HOME)/.xschem
	@rm -f $@
	-@$(XSCHEM) -o build/spice $< >build/spice/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { cat build/spice/$*.log; echo "no netlist for $*"; exit 1; }

# jacur_core's netlist carries its children, so it is remade when any of them changes
build/spice/jacur_core.spice: $(filter-out xschem/jacur_core.sch,$(wildcard xschem/*.sch))

# DESIGNER RUNS
# CORNER picks the sign-off corner of that process, with its resistor and capacitor corner.
# RIPPLE_MV (amplitude), RIPPLE_HZ and RIPPLE_PHASE (degrees at t = 0, default 0) run the calibration under
# supply ripple (ripple_cal bench) in place of the cal bench.
# ACT=1 holds act high from the start of the ramp (cal_act bench): the search still runs in the sleep range,
# and the output leaves in the active range at cal_done.
# The bench writes its waveforms into its run folder; they are copied to build/sim even when a row is missed.
SIM_RUN := build/sim/run
sim: all
	@options=$$(python3 scripts/conditions.py '$(CORNER)' '$(TEMP)' '$(VDD)' '$(RIPPLE_MV)' '$(RIPPLE_HZ)' '$(RIPPLE_PHASE)') || exit 1; \
	case '$(ACT)' in 0|1) ;; *) echo "make: ACT=$(ACT): use 0 or 1"; exit 1;; esac; \
	if [ '$(ACT)' = 1 ] && [ -n '$(RIPPLE_MV)' ]; then echo "make: ACT=1 runs the cal_act bench, which has no ripple"; exit 1; fi; \
	if [ -n '$(RIPPLE_MV)' ]; then bench=ripple_cal; elif [ '$(ACT)' = 1 ]; then bench=cal_act; else bench=cal; fi; \
	raw=jacur_$$bench.raw; \
	rm -f build/sim/$$raw; \
	signoff sim signoff/jacur.toml $$bench $$options --out $(SIM_RUN); status=$$?; \
	raws=$$(find $(SIM_RUN)/spec/$$bench -name $$raw 2>/dev/null); \
	if [ "$$(echo "$$raws" | grep -c .)" -ne 1 ]; then \
	  echo "make sim: expected one $$raw under $(SIM_RUN)/spec/$$bench, found: $${raws:-none}"; exit 1; fi; \
	mkdir -p build/sim && cp "$$raws" build/sim/$$raw && \
	echo "waveforms: build/sim/$$raw (gaw, or xschem raw_read)"; \
	exit $$status

tc: all
	@options=$$(python3 scripts/conditions.py '$(CORNER)' '' '$(VDD)') && \
	signoff sim signoff/jacur.toml tc $$options

flow: logic-flow

# each block's shortest bench once at the crossings beyond the sign-off corners, outside CI
CROSSINGS := ss_cold_hv,ff_hot_lv,sf_cold,sf_cold_hv,sf_hot,sf_hot_lv,fs_cold_hv,fs_hot_lv
crossings: all
	signoff sim scripts/crossings.toml cal stb startup offset tc psrr dip_recovery --corner $(CROSSINGS) --samples 8 -j 8 --out build/crossings

# DATASHEET PLOTS
# One named run of the datasheet's benches at the seven sign-off corners, then small PNGs in doc/ drawn from it alone.
# plots_run.txt records the command and the commit (+changes for a dirty tree) for the footnotes; the plots
# are drawn even when signoff sim reports a missed row, and make plots then exits with its status.
# make plots-draw redraws from the last run (or PLOTS_RUN=FOLDER) without simulating.
PLOTS_CORNERS := tt,ss_cold,ff_hot,ss_lowrc,ff_highrc,fs_cold,fs_hot
PLOTS_RUN ?= build/plots/run
PLOTS_SIM := signoff sim scripts/datasheet.toml tc line stb cal noise psrr --corner $(PLOTS_CORNERS) --samples 0 -j 8 --out build/plots/run
VENV := build/venv

$(VENV)/plots.stamp: scripts/plot-requirements.txt
	@test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q -r scripts/plot-requirements.txt
	@touch $@

plots: all $(VENV)/plots.stamp
	@commit=$$(python3 scripts/plots.py --tree-commit) || exit 1; \
	start=$$(date +%s); \
	echo "$(PLOTS_SIM)"; \
	$(PLOTS_SIM); status=$$?; \
	echo "make plots: signoff sim took $$(( $$(date +%s) - start )) s"; \
	if [ -d build/plots/run ]; then \
	  printf 'command = %s\ncommit = %s\n' "$(PLOTS_SIM)" "$$commit" >build/plots/run/plots_run.txt; fi; \
	$(VENV)/bin/python3 scripts/plots.py build/plots/run --corners $(PLOTS_CORNERS) || exit 1; \
	if [ $$status -ne 0 ]; then \
	  echo "make plots: signoff sim exited $$status: a run failed or a row was missed (above)"; fi; \
	exit $$status

plots-draw: $(VENV)/plots.stamp
	$(VENV)/bin/python3 scripts/plots.py $(PLOTS_RUN) --corners $(PLOTS_CORNERS)

# SUPPLY RIPPLE SWEEP
# The calibration under 50 mV of supply ripple (ripple_cal bench) from 10 kHz to 3 MHz at two start phases, in one
# run outside CI, then a table of quiet error and shift (ripple_table.md in the run) and doc/plot_ripple.png from it.
# The frequencies avoid multiples and whole fractions of the 100 kHz clock, which would lock to it. ripple_run.txt
# records the command and the commit as plots_run.txt does; make ripple-draw redraws from the last run.
RIPPLE_CORNERS := tt,ss_cold,fs_cold,ff_hot
RIPPLE_SWEEP_HZ := 10.3e3,21e3,33e3,43e3,63e3,81e3,97e3,141e3,170e3,230e3,297e3,410e3,630e3,1.03e6,1.57e6,2.93e6
RIPPLE_PHASES := 0,90
RIPPLE_JOBS ?= 8
RIPPLE_SIM = signoff sim signoff/jacur.toml ripple_cal --corner $(RIPPLE_CORNERS) --at ripple_hz=$(RIPPLE_SWEEP_HZ) \
  --at ripple_phase=$(RIPPLE_PHASES) -j $(RIPPLE_JOBS) --out build/ripple/run
RIPPLE_DRAW = $(VENV)/bin/python3 scripts/ripple_sweep.py build/ripple/run --corners $(RIPPLE_CORNERS) \
  --hz $(RIPPLE_SWEEP_HZ) --phases $(RIPPLE_PHASES)

ripple: all $(VENV)/plots.stamp
	@commit=$$(python3 scripts/plots.py --tree-commit) || exit 1; \
	start=$$(date +%s); \
	echo "$(RIPPLE_SIM)"; \
	$(RIPPLE_SIM); status=$$?; \
	echo "make ripple: signoff sim took $$(( $$(date +%s) - start )) s"; \
	if [ -d build/ripple/run ]; then \
	  printf 'command = %s\ncommit = %s\n' "$(RIPPLE_SIM)" "$$commit" >build/ripple/run/ripple_run.txt; fi; \
	$(RIPPLE_DRAW) || exit 1; \
	if [ $$status -ne 0 ]; then \
	  echo "make ripple: signoff sim exited $$status: a run failed or a row was missed (above, and in the table)"; fi; \
	exit $$status

ripple-draw: $(VENV)/plots.stamp
	$(RIPPLE_DRAW)

# SUPPLY DIPS
# Both dip benches (the SAR through d_cosim, and as transistor cells) at the seven sign-off corners in one run
# outside CI, then a table of code, recovery and overshoot (dip_table.md in the run) and doc/plot_dip.png, drawn
# for the bench DIP_BENCH at tt and at the corner with the largest recovery error after the 0.6 V dip. dip_run.txt
# records the command and the commit as plots_run.txt does; make dip-draw redraws from the last run. The cells
# bench takes about 12 CPU minutes a corner. DIP_BENCHES=dip_recovery DIP_BENCH=dip_recovery keeps to the d_cosim bench.
DIP_BENCHES ?= dip dip_recovery
DIP_BENCH ?= dip
DIP_JOBS ?= 8
DIP_SIM = signoff sim signoff/jacur.toml $(DIP_BENCHES) --corner $(PLOTS_CORNERS) -j $(DIP_JOBS) --out build/dip/run
DIP_DRAW = $(VENV)/bin/python3 scripts/dip_plot.py build/dip/run --corners $(PLOTS_CORNERS) --benches $(DIP_BENCHES) \
  --bench $(DIP_BENCH)

dip: all $(VENV)/plots.stamp
	@commit=$$(python3 scripts/plots.py --tree-commit) || exit 1; \
	start=$$(date +%s); \
	echo "$(DIP_SIM)"; \
	$(DIP_SIM); status=$$?; \
	echo "make dip: signoff sim took $$(( $$(date +%s) - start )) s"; \
	if [ -d build/dip/run ]; then \
	  printf 'command = %s\ncommit = %s\n' "$(DIP_SIM)" "$$commit" >build/dip/run/dip_run.txt; fi; \
	$(DIP_DRAW) || exit 1; \
	if [ $$status -ne 0 ]; then \
	  echo "make dip: signoff sim exited $$status: a run failed or a row was missed (above)"; fi; \
	exit $$status

dip-draw: $(VENV)/plots.stamp
	$(DIP_DRAW)

# DRAWN CORE
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits 0 after a Tcl error, so the script's closing line and the GDS are checked.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/jacur_core.gds
	@$(MAGIC) layout/jacur_core.tcl >build/layout/magic.log 2>&1; \
	grep '^jacur_core: ' build/layout/magic.log && test -s build/layout/jacur_core.gds || \
	{ tail -20 build/layout/magic.log; echo "make layout: no layout written"; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/jacur_core.gds doc/jacur_core_layout.png

lvs: netlists layout
	signoff extract signoff/jacur_core.toml jacur_core

pex: lvs
	@echo "extracted netlist: build/extracted/jacur_core.spice"
	@python3 -c "import json; print('jacur_core.wiring_fF =', json.load(open('build/signoff/jacur_core/report.json'))['figures']['jacur_core.wiring_fF'])" 2>/dev/null || \
	echo "jacur_core.wiring_fF: not shown until signoff run signoff/jacur_core.toml has run"

drc: netlists layout
	signoff run signoff/jacur_core.toml --only drc

# MODEL
# The model bench at each sign-off corner with 16 fixed-seed mismatch samples, then the real-number model
# over parts drawn with the samples' spread: code histograms and both ranges' error histograms, printed and as
# PNGs in doc/ (model_codes.png, and model_error.png with a panel a range).
MODEL_CORNERS := tt,ss_cold,ff_hot,fs_cold,fs_hot
MODEL_RUN := signoff sim signoff/jacur.toml model --corner $(MODEL_CORNERS) --samples 16 -j 8 --out build/model/run

model: all $(VENV)/plots.stamp
	@commit=$$(python3 scripts/plots.py --tree-commit) || exit 1; \
	echo "$(MODEL_RUN)"; \
	$(MODEL_RUN); status=$$?; \
	$(VENV)/bin/python3 scripts/model_histograms.py build/model/run --corners $(MODEL_CORNERS) --command '$(MODEL_RUN)' --commit "$$commit" \
	  --work build/model/parts --png doc || exit 1; \
	exit $$status

# CHECKS
unit:
	python3 -m unittest discover -s tests/benches -v

test: all
	bash tests/run_all.sh

include mk/logic.mk
