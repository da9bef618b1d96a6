SAR_RTL   := rtl/jacur_sar.sv
SAR_COSIM := rtl/jacur_sar_cosim.sv
SAR_SO    := build/cosim/jacur_sar.so
SAR_OBJ   := build/cosim/jacur_sar_obj
SAR_CELLS := build/spice/jacur_sar_cells.spice
SAR_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SAR_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic sar-cosim sar-lint sar-cosim-deck sar-cells-deck logic-bench logic-bench-verilator logic-reset logic-selftest logic-flow

logic: sar-lint $(SAR_SO) sar-cosim-deck sar-cells-deck logic-selftest logic-bench logic-reset

sar-cosim: $(SAR_SO)

# ngspice's vlnggen names the library after the first argument that ends in
# ".v" (a ".sv" gives a file called ".so"), so the wrapper is passed through a
# link named jacur_sar.v. vlnggen exits 0 even when Verilator or g++ fails, so
# the library itself is checked. It is built in its own folder because vlnggen
# refuses to run beside a stale inputs.h. HOME may be empty: nothing here uses it.
$(SAR_SO): $(SAR_RTL) $(SAR_COSIM) mk/logic.mk
	@rm -rf $(SAR_OBJ) $@
	@mkdir -p $(SAR_OBJ)
	@ln -s $(CURDIR)/$(SAR_COSIM) $(SAR_OBJ)/jacur_sar.v
	cd $(SAR_OBJ) && ngspice vlnggen -- --top-module jacur_sar_cosim \
	    $(CURDIR)/$(SAR_RTL) jacur_sar.v >vlnggen.log 2>&1 || true
	@test -s $(SAR_OBJ)/jacur_sar.so || { cat $(SAR_OBJ)/vlnggen.log; echo "vlnggen made no $(SAR_OBJ)/jacur_sar.so"; exit 1; }
	@nm -D $(SAR_OBJ)/jacur_sar.so | grep -q ' T Cosim_setup' || { echo "no Cosim_setup in $(SAR_OBJ)/jacur_sar.so"; exit 1; }
	cp $(SAR_OBJ)/jacur_sar.so $@

sar-lint:
	verilator --lint-only -Wall --top-module jacur_sar_cosim $(SAR_RTL) $(SAR_COSIM)

# The d_cosim deck: prints code = N and lock_us = T, exits non-zero on a miss.
sar-cosim-deck: $(SAR_SO)
	bash tests/logic/run_cosim.sh

# GATE-LEVEL NETLIST
# The SAR as the kit's transistor cells, for decks where the logic's own supply moves.
# Yosys reads the liberty through a link, because its scripts do not expand PDK_ROOT.
$(SAR_CELLS): $(SAR_RTL) flow/sar_cells.ys scripts/sar_cells.py
	@mkdir -p build/spice
	@rm -f $@ build/spice/jacur_sar_cells.json
	ln -sfn $(SAR_LIB) build/spice/sar_cells.lib
	yosys -q -l build/spice/sar_cells.yosys.log flow/sar_cells.ys
	python3 scripts/sar_cells.py build/spice/jacur_sar_cells.json $(SAR_KIT) $@

# The cells at 1.8 V and tt: prints code = N and lock_us = T for two thresholds.
sar-cells-deck: $(SAR_CELLS)
	bash tests/logic/run_cells.sh

logic-selftest: $(SAR_SO)
	bash tests/logic/selftest.sh

logic-bench:
	bash tests/logic/run_bench.sh --strict

logic-bench-verilator:
	bash tests/logic/run_bench.sh --sim verilator --strict

logic-reset:
	bash tests/logic/run_reset.sh

logic-flow:
	bash flow/run_flow.sh
