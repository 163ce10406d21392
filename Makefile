PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/readout.toml
CDAC_CONFIG = signoff/cdac.toml

COSIM_VVP = build/cosim/readout_ctrl.vvp
COSIM_VIEW = build/cosim/readout_ctrl.sp
RTL = rtl/readout_ctrl.sv
# The kit's cell models and typical Liberty, for the delay cells that the RTL instantiates
TYPICAL_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
              $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
CDAC_GDS = build/gds/cdac_array.gds
CELL_NETLIST = build/power/readout_ctrl_cells.sp
FLOW_SOURCES = $(RTL) flow/config.mk flow/readout_ctrl.sdc flow/make_tracks.tcl flow/fastroute.tcl \
               flow/dont_touch.tcl
ROUTED_LOADS = build/routed/port_loads.txt
ROUTED_SOURCES = flow/sdf.tcl benches/cosim/readout_ctrl_cosim.sv benches/cosim/view.py \
                 routed/__main__.py routed/annotation.py routed/loads.py

.PHONY: all cosim routed-view cdac-layout measure test unit start-cases signoff pending review \
        switches comparator open-short options crossings trim-corners excitation-mismatch cdac clean

all: cosim routed-view cdac-layout

# LOGIC UNDER D_COSIM
cosim: $(COSIM_VVP) $(COSIM_VIEW)

$(COSIM_VVP): $(RTL) benches/cosim/readout_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s readout_ctrl_cosim -o $@ $^ $(CELL_MODELS)

$(COSIM_VIEW): benches/cosim/view.py
	mkdir -p $(dir $@)
	$(PYTHON) benches/cosim/view.py $@

# ROUTED LOGIC UNDER D_COSIM
# The flow's netlist with the SDF of each corner and its receivers' loads, for the measure
# bench. The flow's results come with the cell netlist of the power benches.
routed-view: $(ROUTED_LOADS)

$(ROUTED_LOADS): $(CELL_NETLIST) $(ROUTED_SOURCES)
	$(PYTHON) -m routed

$(CELL_NETLIST): $(FLOW_SOURCES) power/netlist.py
	$(PYTHON) -m power netlist

# CDAC LAYOUT
# The array's GDS is built from its script and never committed.
cdac-layout: $(CDAC_GDS)

$(CDAC_GDS): layout/cdac_array.py
	$(PYTHON_EXE) layout/cdac_array.py $@

doc/cdac_layout.png: layout/cdac_array.py
	$(PYTHON_EXE) layout/cdac_array.py $(CDAC_GDS) $@

# MAIN JOB
# One measurement of the whole circuit at the typical corner, on the extracted array and the
# routed logic.
measure: routed-view cdac-layout
	$(SIGNOFF) sim $(CONFIG) measure --corner tt --out build/measure
	@grep -E '^(ds|dr|ratio|ratio_error_pct|time_us) = ' build/measure/spec/measure/tt/command.log || \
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
	iverilog -g2012 -s start_cases -o $@ $^ $(CELL_MODELS)

# The logic is routed, and its cell netlist and routed views built, while the array is signed
# off, because the measure and standby benches fail at once without them.
signoff: cosim cdac-layout
	$(MAKE) routed-view > build/routed_view.log 2>&1 & routed=$$!; \
	    $(SIGNOFF) run $(CDAC_CONFIG); array=$$?; \
	    wait $$routed || { echo "signoff: make routed-view failed, see build/routed_view.log"; exit 1; }; \
	    exit $$array
	grep '^routed: ' build/routed_view.log
	$(SIGNOFF) run $(CONFIG)

cdac: cdac-layout
	$(SIGNOFF) run $(CDAC_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# REVIEW RUNS
# Longer runs outside CI; their results are recorded in doc/.
review: switches comparator open-short options crossings trim-corners excitation-mismatch

switches: cosim
	$(SIGNOFF) sim $(CONFIG) switches --corner slow_cold --out build/review/switches

comparator: cosim
	$(SIGNOFF) sim $(CONFIG) comparator --corner tt --samples 10 --out build/review/comparator

open-short: routed-view cdac-layout
	$(SIGNOFF) sim $(CONFIG) measure --corner tt --at rs=1m,1e9 --out build/review/open_short

# DS and DR with reltol=3e-4 against the whole-circuit tolerances, every corner
options: routed-view cdac-layout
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

# The trim on ten mismatch samples at each signoff corner, judged by the row of its own
# configuration
trim-corners: cosim cdac-layout
	$(SIGNOFF) sim benches/trim/corners.toml trim --corner tt,slow_cold,fast_hot --samples 10 \
	    --out build/review/trim_corners

# The spread of the excitation current from the mismatch of each group of devices
excitation-mismatch:
	$(SIGNOFF) sim benches/trim/corners.toml excitation_mismatch --corner tt,slow_cold,fast_hot \
	    --out build/review/excitation_mismatch

clean:
	rm -rf build

# LOGIC BENCH
# The sequencer's self-checking bench and reset test, and a generic synthesis with no
# latch but the clock gate's.
.PHONY: logic logic-synth

logic:
	mkdir -p build/logic
	$(PYTHON) benches/logic/run.py build/logic | tee build/logic/figures.txt
	grep -q '^failures = 0$$' build/logic/figures.txt
	grep -q '^reset_unknowns = 0$$' build/logic/figures.txt

logic-synth:
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -p 'read_liberty -lib $(TYPICAL_LIBERTY); script benches/logic/synth.ys'
	grep -E 'cells|DLATCH' build/logic/synth_stat.txt

# MODEL RECORDS
# Records of the error-and-noise model, too long for CI, one corner a run and each in its own
# folder, because a run empties its folder first. doc/model.rst holds their results, and
# model-fault shows the planted comparator fault caught on a copy.
.PHONY: model-records model-linearity model-ratio model-averaging model-mismatch model-plots \
        model-fault

MODEL_RECORDS = benches/model/records.toml

model-records: model-linearity model-ratio model-averaging model-mismatch model-plots

model-linearity: cdac-layout
	$(SIGNOFF) sim $(MODEL_RECORDS) model_linearity --corner tt --out build/model_records/linearity

model-ratio: cdac-layout
	$(SIGNOFF) sim $(MODEL_RECORDS) model_ratio --corner tt --out build/model_records/ratio_tt
	$(SIGNOFF) sim $(MODEL_RECORDS) model_ratio --corner slow_cold \
	    --out build/model_records/ratio_slow_cold
	$(SIGNOFF) sim $(MODEL_RECORDS) model_ratio --corner fast_hot \
	    --out build/model_records/ratio_fast_hot

model-averaging: cdac-layout
	$(SIGNOFF) sim $(MODEL_RECORDS) model_averaging --corner tt --out build/model_records/averaging

model-mismatch: cdac-layout
	$(SIGNOFF) sim $(MODEL_RECORDS) model_mismatch --corner tt --out build/model_records/mismatch

model-plots:
	$(PYTHON) -m model.plots build/model_records doc

model-fault: cosim cdac-layout
	rm -rf build/model_fault_copy
	mkdir -p build/model_fault_copy/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/model_fault_copy
	cp -r build/gds build/cosim build/model_fault_copy/build/
	cd build/model_fault_copy && patch -p1 < tests/faults/comparator_load_undersized.patch
	cd build/model_fault_copy && $(SIGNOFF) sim $(CONFIG) model --corner slow_cold \
	    --out build/model_sim | tee build/model_sim.log
	grep -q '^row conversion_noise, missed' build/model_fault_copy/build/model_sim.log

# FLOW AND LOGIC POWER
# The routed logic, and its netlist of kit cells at transistor level for the measure and
# standby benches, which fail at once when it is missing or stale.
.PHONY: flow power-netlist

flow:
	$(PYTHON) -m flow

power-netlist: $(CELL_NETLIST)

# DATASHEET PLOTS
# The excitation's start-up and the waveforms of one measurement at tt, drawn into doc/ by
# benches/plots/draw.py, which needs matplotlib.
.PHONY: plots

plots: cosim cdac-layout
	$(SIGNOFF) sim benches/plots/plots.toml startup_waves measure_waves --corner tt --out build/plots
	$(PYTHON) benches/plots/draw.py build/plots/spec doc
