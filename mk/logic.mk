LOGIC_IVERILOG ?= iverilog
LOGIC_VVP ?= vvp
LOGIC_IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

LOGIC_BUILD_DIR := build/logic
LOGIC_RTL := rtl/est_ctrl.sv
LOGIC_BENCH := tests/logic/loop_standin.sv tests/logic/est_ctrl_tb.sv

.PHONY: logic-tools lint-logic test-logic test-reset

logic-tools:
	@for tool in $(LOGIC_IVERILOG) $(LOGIC_VVP) verilator yosys git; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

# Verilator lint and a Yosys synthesis through its built-in slang front end
lint-logic: logic-tools
	@mkdir -p $(LOGIC_BUILD_DIR)
	verilator --lint-only -Wall $(LOGIC_RTL)
	yosys -q -l $(LOGIC_BUILD_DIR)/yosys.log -p 'read_slang $(LOGIC_RTL); synth -top est_ctrl; check -assert'

# directed bench around the behavioural loop
test-logic: $(LOGIC_BUILD_DIR)/est_ctrl_tb.vvp
	$(LOGIC_VVP) -n $<

$(LOGIC_BUILD_DIR)/est_ctrl_tb.vvp: $(LOGIC_BENCH) $(LOGIC_RTL) | logic-tools
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) $(LOGIC_IVERILOG_FLAGS) -s est_ctrl_tb -o $@ $(LOGIC_BENCH) $(LOGIC_RTL)

# the reset bench's own tests, each on a copy in a temporary folder
test-reset: logic-tools
	IVERILOG=$(LOGIC_IVERILOG) VVP=$(LOGIC_VVP) tests/logic/reset_run_test
