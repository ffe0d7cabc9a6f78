# LOGIC
# Run folders sit under build/logic/. The package goes first because the other modules import it.

LOGIC_PACKAGE := rtl/casel_pkg.sv
LOGIC_SOURCES := $(LOGIC_PACKAGE) $(filter-out $(LOGIC_PACKAGE),$(sort $(wildcard rtl/*.sv)))
LOGIC_SYNTH_SOURCES := $(filter-out rtl/casel_lane_cosim.sv rtl/casel_clockpath_cosim.sv,$(LOGIC_SOURCES))
TRACE_PARAMS := model/params/slow.json

.PHONY: logic-bench logic-cosim logic-synth training-trace

logic-bench:
	SIGNOFF_DIR=build/logic/bench $(PYTHON) bench/logic.py

logic-cosim:
	mkdir -p build/logic/cosim
	iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -s lane_cosim_tb -o build/logic/cosim/lane_cosim_tb.vvp \
	  $(LOGIC_SOURCES) tb/lane_cosim_tb.sv
	vvp -n build/logic/cosim/lane_cosim_tb.vvp

# The gearbox's modelled clock-to-output is the only delay, and synthesis drops it.
logic-synth:
	mkdir -p build/logic/synth
	yosys -q -l build/logic/synth/synth.log -p "read_slang --ignore-timing $(LOGIC_SYNTH_SOURCES) --top casel_logic; synth -top casel_logic; stat" > /dev/null
	@latches=$$(grep -cE '[$$]_DLATCH|[$$]dlatch' build/logic/synth/synth.log); echo "latches = $$latches"; test $$latches -eq 0

# The trace runs with the FFE codes that the model picks at slow, as the model bench does.
training-trace: $(TRACE_PARAMS)
	mkdir -p build/logic/trace
	$(PYTHON) model/traffic.py $(TRACE_PARAMS) --duty 0.45 --record build/logic/trace/code_choice.json \
	  > build/logic/trace/codes.txt
	$(PYTHON) -m tb.bringup --params $(TRACE_PARAMS) --duty 0.45 \
	  --pre $$(cut -d' ' -f1 build/logic/trace/codes.txt) --post $$(cut -d' ' -f2 build/logic/trace/codes.txt) \
	  --resets 20 --out build/logic/trace/result.json --folder build/logic/trace/run
	$(PYTHON) tb/plot_training_trace.py build/logic/trace/result.json doc/training_trace.png --corner slow \
	  --choice build/logic/trace/code_choice.json
