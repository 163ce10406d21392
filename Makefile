PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/readout.toml

COSIM_VVP = build/cosim/readout_ctrl.vvp
COSIM_VIEW = build/cosim/readout_ctrl.sp
RTL = rtl/readout_ctrl.sv

.PHONY: all cosim measure test unit start-cases signoff pending review switches comparator \
        open-short slow-cold clean

all: cosim

# LOGIC UNDER D_COSIM
cosim: $(COSIM_VVP) $(COSIM_VIEW)

$(COSIM_VVP): $(RTL) benches/cosim/readout_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s readout_ctrl_cosim -o $@ $^

$(COSIM_VIEW): benches/cosim/view.py
	mkdir -p $(dir $@)
	$(PYTHON) benches/cosim/view.py $@

# MAIN JOB
# One measurement of the whole circuit at the typical corner.
measure: cosim
	$(SIGNOFF) sim $(CONFIG) measure --corner tt --out build/measure
	@grep -E '^(ds|dr|ratio|ratio_error_pct|time_us) = ' build/measure/spec/measure/tt/run.log || \
	    { echo "measure: no DS, DR or ratio in the output"; exit 1; }

# TESTS
test: unit start-cases signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

start-cases: build/logic/start_cases.vvp
	vvp -n $< | tee build/logic/start_cases.log
	grep -q '^start_case_failures = 0$$' build/logic/start_cases.log

build/logic/start_cases.vvp: $(RTL) benches/logic/start_cases.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s start_cases -o $@ $^

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# REVIEW RUNS
# Longer runs outside CI; their results are recorded in doc/design_review.rst.
review: switches comparator open-short slow-cold

switches: cosim
	$(SIGNOFF) sim $(CONFIG) switches --corner slow_cold --out build/review/switches

comparator: cosim
	$(SIGNOFF) sim $(CONFIG) comparator --corner tt --samples 10 --out build/review/comparator

open-short: cosim
	$(SIGNOFF) sim $(CONFIG) measure --corner tt --at rs=1m,1e9 --out build/review/open_short

slow-cold: cosim
	$(SIGNOFF) sim $(CONFIG) measure --corner slow_cold --out build/review/slow_cold

clean:
	rm -rf build
