PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/readout.toml
CDAC_CONFIG = signoff/cdac.toml

COSIM_VVP = build/cosim/readout_ctrl.vvp
COSIM_VIEW = build/cosim/readout_ctrl.sp
RTL = rtl/readout_ctrl.sv
CDAC_GDS = build/gds/cdac_array.gds

.PHONY: all cosim cdac-layout measure test unit start-cases signoff pending review switches \
        comparator open-short options crossings trim-fast-hot cdac clean

all: cosim cdac-layout

# LOGIC UNDER D_COSIM
cosim: $(COSIM_VVP) $(COSIM_VIEW)

$(COSIM_VVP): $(RTL) benches/cosim/readout_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s readout_ctrl_cosim -o $@ $^

$(COSIM_VIEW): benches/cosim/view.py
	mkdir -p $(dir $@)
	$(PYTHON) benches/cosim/view.py $@

# CDAC LAYOUT
# The array's GDS is built from its script and never committed.
cdac-layout: $(CDAC_GDS)

$(CDAC_GDS): layout/cdac_array.py
	$(PYTHON_EXE) layout/cdac_array.py $@

doc/cdac_layout.png: layout/cdac_array.py
	$(PYTHON_EXE) layout/cdac_array.py $(CDAC_GDS) $@

# MAIN JOB
# One measurement of the whole circuit at the typical corner, on the extracted array.
measure: cosim cdac-layout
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

signoff: cosim cdac-layout
	$(SIGNOFF) run $(CDAC_CONFIG)
	$(SIGNOFF) run $(CONFIG)

cdac: cdac-layout
	$(SIGNOFF) run $(CDAC_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# REVIEW RUNS
# Longer runs outside CI; their results are recorded in doc/.
review: switches comparator open-short options crossings trim-fast-hot

switches: cosim
	$(SIGNOFF) sim $(CONFIG) switches --corner slow_cold --out build/review/switches

comparator: cosim
	$(SIGNOFF) sim $(CONFIG) comparator --corner tt --samples 10 --out build/review/comparator

open-short: cosim cdac-layout
	$(SIGNOFF) sim $(CONFIG) measure --corner tt --at rs=1m,1e9 --out build/review/open_short

# DS and DR with reltol=3e-4 against the whole-circuit tolerances, every corner
options: cosim cdac-layout
	$(PYTHON) -m options

# Each block's shortest bench once at the crossings of the specification's ranges
CORNERS_PASSIVE = tt,slow_cold,fast_hot,ss_hot_bcs,ff_cold_wcs,ss_cold_bcs,ff_hot_wcs,ff_cold_bcs,ss_hot_wcs
CORNERS_MIXED = fs_cold_low,fs_cold_high,fs_hot_low,fs_hot_high,sf_cold_low,sf_cold_high,sf_hot_low,sf_hot_high
CROSSINGS = $(CORNERS_PASSIVE),$(CORNERS_MIXED)

crossings: cosim cdac-layout
	$(SIGNOFF) sim benches/crossings/excitation.toml startup excitation --corner $(CROSSINGS) \
	    --out build/crossings/excitation
	$(SIGNOFF) sim benches/crossings/adc.toml switches sampling comparator sar_timer \
	    --corner $(CROSSINGS) --out build/crossings/adc

# The trim from its untrimmed, nearly clipped start at fast_hot, on five mismatch samples
trim-fast-hot: cosim cdac-layout
	$(SIGNOFF) sim $(CONFIG) trim --corner fast_hot --samples 5 --out build/review/trim_fast_hot

clean:
	rm -rf build
