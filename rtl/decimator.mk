DEC_BUILD := build/decimator
DEC_CASES := $(sort $(wildcard tests/cases/decimator/*.txt))
DEC_SOURCES := tb/decimator_tb.sv rtl/decimator.sv
DEC_FLOW_RESULTS := build/flow_decimator/results/ihp-sg13g2/decimator/base
DEC_NETLISTS := synthesised:$(DEC_FLOW_RESULTS)/1_2_yosys.v routed:$(DEC_FLOW_RESULTS)/6_final.v

.PHONY: decimator-bench decimator-flow decimator-gate-bench decimator-cases decimator-plot

# compile with the kit's cell models, which hold the clock gate
# $(1) image name, $(2) design sources, $(3) defines
define dec_compile
	@iverilog -g2012 $(3) -s decimator_tb -o $(DEC_BUILD)/$(1).vvp tb/decimator_tb.sv $(2) \
		$(SEQ_CELL_MODELS) > $(DEC_BUILD)/$(1)_compile.log 2>&1 \
		|| { echo "decimator bench: $(1) compile failed, see $(DEC_BUILD)/$(1)_compile.log" >&2; exit 1; }
	@if grep -q 'will not be driven' $(DEC_BUILD)/$(1)_compile.log; then \
		echo "decimator bench: this iverilog leaves the delayed signals of the kit's cell models undriven, Icarus 13 or later is needed" >&2; \
		exit 1; \
	fi
endef

define dec_tools
	@command -v iverilog >/dev/null || { echo "decimator bench: iverilog not found" >&2; exit 1; }
	@for model in $(SEQ_CELL_MODELS); do \
		test -f $$model || { echo "decimator bench: $$model not found" >&2; exit 1; }; \
	done
	@test -n "$(DEC_CASES)" || { echo "decimator bench: no cases in tests/cases/decimator" >&2; exit 1; }
	@mkdir -p $(DEC_BUILD)
endef

# testbench and reset test on the RTL, with the rise of each rate's first word
decimator-bench:
	$(dec_tools)
	$(call dec_compile,rtl,rtl/decimator.sv,-DDECIMATOR_RTL)
	@tb/run_decimator_cases.sh $(DEC_BUILD)/rtl.vvp $(DEC_BUILD)/rtl $(DEC_CASES) > $(DEC_BUILD)/rtl_result.txt
	@for ratio in 32 64 128; do \
		rise=$$(sed -n 's/^first word on rise \([0-9][0-9]*\) after READY.*/\1/p' $(DEC_BUILD)/rtl/sine_r$$ratio.log | head -n 1); \
		test -n "$$rise" || { echo "decimator bench: no first word in the sine at $$ratio" >&2; exit 1; }; \
		echo "first_word_rise_r$$ratio = $$rise"; \
	done
	@cat $(DEC_BUILD)/rtl_result.txt

# the decimator through the flow, then the testbench on its synthesised and routed netlists
decimator-flow:
	@flow/run.sh decimator
	@$(MAKE) -s --no-print-directory decimator-gate-bench

decimator-gate-bench:
	$(dec_tools)
	@failures=0; unknown=0; \
	for entry in $(DEC_NETLISTS); do \
		name=$${entry%%:*}; netlist=$${entry#*:}; \
		test -f $$netlist || { echo "decimator bench: $$netlist not found" >&2; exit 1; }; \
		$(MAKE) -s --no-print-directory dec-netlist-image DEC_IMAGE=$$name DEC_NETLIST=$$netlist || exit 1; \
		tb/run_decimator_cases.sh $(DEC_BUILD)/$$name.vvp $(DEC_BUILD)/$$name $(DEC_CASES) \
			> $(DEC_BUILD)/$${name}_result.txt || exit 1; \
		count=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $(DEC_BUILD)/$${name}_result.txt); \
		unknown_count=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $(DEC_BUILD)/$${name}_result.txt); \
		echo "$${name}_failures = $$count"; \
		failures=$$((failures + count)); unknown=$$((unknown + unknown_count)); \
	done; \
	echo "gate_failures = $$failures"; \
	echo "gate_unknown_outputs = $$unknown"

.PHONY: dec-netlist-image
dec-netlist-image:
	$(call dec_compile,$(DEC_IMAGE),$(DEC_NETLIST))

# the cases from the models
decimator-cases:
	python3 tests/cases/decimator/make_cases.py

# spectrum of the decimated sine for the datasheet, and the datasheet's figures from the model
decimator-plot:
	python3 scripts/decimator_figures.py --plot doc/decimator_spectrum.png
