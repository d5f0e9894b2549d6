PYTHON ?= python3
# the layout picture needs a Python with the klayout module
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
CONFIG := signoff/frontend.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/cal_sar_cosim.so
RTL := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

.PHONY: all cosim layout extracted layout-picture test check channel channel-conditions input-window input-window-record input-window-plot op-point crossings channel-mismatch sar-bench sar-reset model-runs model-calibration model-burst model-records drift plots allpass-plot clean

all: cosim layout extracted

cosim: $(COSIM)

# vlnggen names its library after the first .v file it is given
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/cal_sar_cosim.sv build/cosim/cal_sar_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv cal_sar_cosim.v ../../rtl/cal_sar.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

# the comparator pair, drawn by magic from the kit's device generators
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/slicer_pair.gds

layout: $(LAYOUT)

$(LAYOUT): $(wildcard layout/*.tcl)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/slicer_pair.tcl < /dev/null > magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	! grep -A3 "LAYOUT ERROR" build/layout/magic.log
	test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

# Magic's netlist of the pair with each set of parallel fingers merged into one device, which
# simulates twice as fast and gives the same figures; mult keeps the mismatch of the fingers drawn
EXTRACTED := build/extracted/slicer_pair.spice

extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) $(wildcard cells/*.spice) layout/merge_parallel.py
	rm -rf build/extracted && mkdir -p build/extracted
	$(SIGNOFF) extract layout/extract.toml slicer_pair --to build/extracted/magic
	$(PYTHON) layout/merge_parallel.py build/extracted/magic/slicer_pair.spice $@

layout-picture: $(LAYOUT)
	$(PYTHON_EXE) layout/picture.py $< doc/slicer_pair.png

build/verif/%.vvp: verif/%.sv rtl/cal_sar.sv
	mkdir -p build/verif
	iverilog -g2012 -Wall -o $@ $^

sar-bench: build/verif/sar_bench.vvp
	vvp -n $<

sar-reset: build/verif/sar_reset.vvp
	vvp -n $<

test:
	$(PYTHON) -m pytest -q tests

# the tests and the configurations run side by side, so the short crossing benches and the tests
# fill the cores that the front end's longest runs leave idle; each log is printed whole once all
# have ended
check: all
	@rm -rf build/check && mkdir -p build/check
	@{ $(PYTHON) -m pytest -q tests > build/check/tests.log 2>&1; echo $$? > build/check/tests.status; } & \
	for config in $(CONFIGS); do \
		{ $(SIGNOFF) run $$config > build/check/$$(basename $$config .toml).log 2>&1; \
		  echo $$? > build/check/$$(basename $$config .toml).status; } & \
	done; wait
	@status=0; echo "== pytest -q tests"; cat build/check/tests.log; \
	test "$$(cat build/check/tests.status)" = 0 || status=1; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

channel: all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0
	$(PYTHON) doc/plots/plot_channel.py build/signoff/frontend.sim.channel/spec/channel/tt/channel.txt doc/channel.png

# every figure that each run printed, one line a run, from the runs' own logs, with the device or
# node pair that a bench names on the line before a figure
FIGURES = for log in $$(find $(1) \( -name run.log -o -name command.log -o -name post.log \) | sort -V); do \
		printf '%s %s:' "$$(basename $$(dirname $$log))" "$$(basename $$log .log)"; \
		awk '/^(device|node pair) /{where="[" $$NF "]"; next} /^[A-Za-z_][A-Za-z0-9_]* += /{printf " %s%s=%s", $$1, where, $$3; where=""}' $$log; echo; \
	done

# op_slicer probes the comparators' devices by name, which extraction renumbers, so it runs in the
# crossings' configuration, where the pair is a schematic, at the crossings' corners
op-point: all
	rm -rf build/op-point
	$(SIGNOFF) sim $(CONFIG) op_allpass --corner tt,ss_hot,ff_cold,ss_cold --samples 10 --out build/op-point/op_allpass > /dev/null
	$(SIGNOFF) sim signoff/crossings.toml op_slicer --corner $(CROSSINGS) --samples 10 --out build/op-point/op_slicer > /dev/null
	{ echo "# written by make op-point from build/op-point: op_allpass at the four corners (allpass schematic, slicer pair extracted) and op_slicer at the crossings (schematic), 10 mismatch samples at each"; \
	for bench in op_allpass op_slicer; do echo "## $$bench"; $(call FIGURES,build/op-point/$$bench/spec/$$bench); done; } > doc/op_point.txt

# the benches that no row of signoff/crossings.toml judges, once at each crossing
CROSSINGS := ss_cold,ff_hot_low,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot

crossings: all
	rm -rf build/crossings
	$(SIGNOFF) sim signoff/crossings.toml op_allpass op_slicer gm_cell_ac slicer_noise channel --corner $(CROSSINGS) --out build/crossings > /dev/null
	{ echo "# written by make crossings from build/crossings: the benches of signoff/crossings.toml that no row judges, at each crossing, schematic"; \
	for bench in op_allpass op_slicer gm_cell_ac slicer_noise channel; do echo "## $$bench"; $(call FIGURES,build/crossings/spec/$$bench); done; } > doc/crossings.txt

# the whole channel on 20 mismatch samples at each slow corner
channel-mismatch: all
	rm -rf build/channel-mismatch
	$(SIGNOFF) sim $(CONFIG) channel --corner ss_hot,ss_cold --samples 20 --out build/channel-mismatch > /dev/null
	{ echo "# written by make channel-mismatch from build/channel-mismatch: channel, 20 mismatch samples at ss_hot and ss_cold, slicer pair extracted and the other blocks schematic"; \
	$(call FIGURES,build/channel-mismatch/spec/channel); } > doc/channel_mismatch.txt

# the channel at the slow corners with the input's common mode, swing or edge moved from its nominal
# (1.2 V, 400 mV peak-to-peak, 400 ps from 10 to 90%) one at a time; the delay trim runs on the nominal input
CONDITIONS_JOBS ?= 4
CONDITIONS := in_cm=1.05,1.1,1.15,1.25,1.3,1.35 in_swing=0.05 in_ramp=2.5e-10,7.5e-10

channel-conditions: all
	rm -rf build/channel-conditions && mkdir -p build/channel-conditions
	for sweep in $(CONDITIONS); do \
		$(SIGNOFF) sim $(CONFIG) channel --corner ss_hot,ss_cold --samples 0 --at $$sweep -j $(CONDITIONS_JOBS) \
			--out build/channel-conditions/$${sweep%%=*} > /dev/null; \
		echo "# signoff sim channel --corner ss_hot,ss_cold --at $$sweep: exit status $$?" >> build/channel-conditions/status; \
	done
	{ echo "# written by make channel-conditions from build/channel-conditions: channel at ss_hot and ss_cold, slicer pair extracted and the other blocks schematic,"; \
	echo "# the input's common mode (in_cm, V), half swing a side (in_swing, V) or 0 to 100% edge (in_ramp, s) moved one at a time"; \
	cat build/channel-conditions/status; $(call FIGURES,build/channel-conditions); } > doc/channel_conditions.txt

# the channel over the input window at the four corners: amplitude and common mode at the window's
# corners, the shortest and longest edge, runs of 30 identical bits, and the amplitude and common-mode
# sweeps through the nominal input (400 mV peak-to-peak at 1.2 V, 400 ps edges), which runs once, in the
# amplitude sweep; in_swing is a quarter of the peak-to-peak differential amplitude and in_ramp the 0 to
# 100% edge, 1.25 times the 10 to 90% one
WINDOW_JOBS ?= 3
WINDOW_CORNERS := tt,ss_hot,ff_cold,ss_cold
WINDOW_SWEEPS := corners edges runs amplitude common_mode
WINDOW_AT_corners := --at in_swing=0.05,0.2 --at in_cm=1.05,1.35
WINDOW_AT_edges := --at in_ramp=6.25e-11,7.5e-10
WINDOW_AT_runs := --at pattern=1
WINDOW_AT_amplitude := --at in_swing=0.075,0.1,0.125,0.15
WINDOW_AT_common_mode := --at in_cm=1.05,1.35
# at each line rate, 250 Mb/s in the front end's configuration and 125 Mb/s in the second rate's, each
# into its own folder and record
WINDOW_RATES := 250 125
WINDOW_CONFIG_250 := $(CONFIG)
WINDOW_CONFIG_125 := signoff/rate125.toml
WINDOW_RECORD_250 := doc/input_window.txt
WINDOW_RECORD_125 := doc/input_window_125.txt
define WINDOW_SIM
$(SIGNOFF) sim $(WINDOW_CONFIG_$(2)) channel --corner $(WINDOW_CORNERS) --samples 0 $(WINDOW_AT_$(1)) -j $(WINDOW_JOBS) \
	--out build/input-window/$(2)/$(1) > build/input-window/$(2)/$(1).log 2>&1; \
	echo "# $(1): signoff sim $(WINDOW_CONFIG_$(2)) channel --corner $(WINDOW_CORNERS) $(WINDOW_AT_$(1)): exit status $$?" \
	>> build/input-window/$(2)/status

endef
WINDOW_OPTIONS = build/input-window/$(1) $(WINDOW_CORNERS) $(foreach sweep,$(WINDOW_SWEEPS),--sweep "$(sweep) $(WINDOW_AT_$(sweep))")

input-window: all
	rm -rf build/input-window && mkdir -p $(foreach rate,$(WINDOW_RATES),build/input-window/$(rate))
	$(foreach rate,$(WINDOW_RATES),$(foreach sweep,$(WINDOW_SWEEPS),$(call WINDOW_SIM,$(sweep),$(rate))))
	$(MAKE) input-window-record

# the records alone, from the runs that make input-window left in build/input-window
input-window-record:
	@for rate in $(WINDOW_RATES); do \
	case $$rate in 250) config=$(WINDOW_CONFIG_250); record=$(WINDOW_RECORD_250);; \
	               125) config=$(WINDOW_CONFIG_125); record=$(WINDOW_RECORD_125);; esac; \
	{ echo "# written by make input-window from build/input-window/$$rate: channel at $$rate Mb/s ($$config) at $(WINDOW_CORNERS),"; \
	echo "# slicer pair extracted and the allpass and bias generator schematic; amplitude and common mode at the window's corners,"; \
	echo "# 50 and 600 ps edges, runs of 30 identical bits, and amplitude and common-mode sweeps at 1.2 V and 400 mV; a sweep also"; \
	echo "# exits 1 when signoff sim judges the power row, whose limit holds at tt only, at the other corners, so the tables below"; \
	echo "# give each run's pulses"; \
	cat build/input-window/$$rate/status; echo; \
	$(PYTHON) benches/input_window.py build/input-window/$$rate $(WINDOW_CORNERS) \
		$(foreach sweep,$(WINDOW_SWEEPS),--sweep "$(sweep) $(WINDOW_AT_$(sweep))") || exit 1; \
	echo; echo "## every figure of every run"; \
	for sweep in $(WINDOW_SWEEPS); do echo "### $$sweep"; $(call FIGURES,build/input-window/$$rate/$$sweep/spec/channel); done; \
	} > build/input-window/$$rate/input_window.txt || exit 1; \
	mv build/input-window/$$rate/input_window.txt $$record; done

# the mean pulse against amplitude and common mode at 250 Mb/s, from the runs of make input-window
input-window-plot:
	$(PYTHON) doc/plots/plot_window.py doc/input_window.png $(call WINDOW_OPTIONS,250)

# the model's records at the four corners: the block runs that give its parameters, the allpass's at
# both line rates, then 1000 power-up calibrations with noise at 250 Mb/s and 100000 random bits at
# each corner and rate
MODEL_SV := model/allpass_model.sv model/comparator_model.sv model/channel_model.sv rtl/cal_sar.sv
MODEL_RUNS := build/model-runs
MODEL_CORNERS := tt,ss_hot,ff_cold,ss_cold

build/model/model_burst.vvp: model/model_burst.sv $(MODEL_SV)
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

build/model/model_cal.vvp: model/model_cal.sv model/comparator_model.sv rtl/cal_sar.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

model-runs: all
	rm -rf $(MODEL_RUNS)
	$(SIGNOFF) sim $(CONFIG) slicer_delay slicer_trim path_noise --corner $(MODEL_CORNERS) --samples 0 -j 6 \
		--out $(MODEL_RUNS)/blocks > /dev/null
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 --at rate=0,1 -j 6 \
		--out $(MODEL_RUNS)/rates > /dev/null
	$(SIGNOFF) sim $(CONFIG) offset_trip --corner $(MODEL_CORNERS) --samples 30 -j 6 --out $(MODEL_RUNS)/mismatch > /dev/null

model-calibration: build/model/model_cal.vvp
	$(PYTHON) model/records.py calibration $< $(MODEL_RUNS)/blocks/spec $(MODEL_RUNS)/rates/spec $(MODEL_RUNS)/mismatch/spec \
		> build/model/model_calibration.md
	mv build/model/model_calibration.md doc/model_calibration.md

model-burst: build/model/model_burst.vvp
	$(PYTHON) model/records.py burst $< $(MODEL_RUNS)/blocks/spec $(MODEL_RUNS)/rates/spec $(MODEL_RUNS)/mismatch/spec \
		> build/model/model_burst.md
	mv build/model/model_burst.md doc/model_burst.md

model-records: model-runs
	$(MAKE) model-calibration model-burst

# calibrate at -20 C, hold the codes at 85 C, and the reverse, on mismatch samples at the tt and ss
# processes with their corner supplies
DRIFT_SAMPLES ?= 5
DRIFT_CORNERS := tt,ss_cold

drift: all
	$(SIGNOFF) sim $(CONFIG) drift --corner $(DRIFT_CORNERS) --samples $(DRIFT_SAMPLES) -j 2 --out build/drift
	{ echo "# written by make drift: $(SIGNOFF) sim $(CONFIG) drift --corner $(DRIFT_CORNERS) --samples $(DRIFT_SAMPLES)"; \
	echo "# then benches/drift_table.py; schematic transistors, offsets in mV referred to the input; each sample"; \
	echo "# calibrates at -20 C and at 85 C, and each set of codes is held at the other end (tt: tt process, 1.8 V;"; \
	echo "# ss_cold: ss process, resistors and capacitors high, 1.62 V); 'same' is the largest difference between the"; \
	echo "# untrimmed trip points of the calibrating and the holding deck at one temperature"; \
	$(PYTHON) benches/drift_table.py build/drift/spec/drift; } > build/drift_run.txt
	mv build/drift_run.txt doc/drift_run.txt

# the allpass's response at both line rates at the four corners, each at its rate's trim code
allpass-plot: all
	rm -rf build/plots/allpass-250 build/plots/allpass-125 && mkdir -p build/plots
	$(call PLOT_SIM,allpass_delay --corner $(PLOT_CORNERS),allpass-250)
	$(SIGNOFF) sim signoff/rate125.toml allpass_delay --corner $(PLOT_CORNERS) --samples 0 -j 3 --out build/plots/allpass-125 \
		> build/plots/allpass-125.log || { cat build/plots/allpass-125.log; exit 1; }
	$(PYTHON) doc/plots/plot_allpass.py build/plots/allpass-250/spec/allpass_delay doc/allpass_response.png 0 $(subst $(comma), ,$(PLOT_CORNERS))
	$(PYTHON) doc/plots/plot_allpass.py build/plots/allpass-125/spec/allpass_delay doc/allpass_response_125.png 1 $(subst $(comma), ,$(PLOT_CORNERS))

# the datasheet's curves, each simulation into its own folder of build/plots and each plot drawn from
# that run; the offset plot reads slicer_cal's mismatch samples from a whole signoff run
CAL_VALUES ?= build/signoff/frontend/spec/values.csv
PLOT_CORNERS := tt,ss_hot,ff_cold,ss_cold
TRIM_GROUPS := 0,16,32,48
OVERDRIVES := 0.002,0.005,0.01,0.02,0.05,0.1
PLOT_SIM = $(SIGNOFF) sim $(CONFIG) $(1) --samples 0 -j 3 --out build/plots/$(2) > build/plots/$(2).log || { cat build/plots/$(2).log; exit 1; }
comma := ,

plots: all
	@test -f $(CAL_VALUES) || { echo "plots: $(CAL_VALUES) is missing; run make check first or set CAL_VALUES"; exit 1; }
	mkdir -p build/plots
	$(call PLOT_SIM,trim_sweep --corner tt --at first_code=$(TRIM_GROUPS) --at codes=16,trim_sweep)
	$(call PLOT_SIM,slicer_overdrive --corner tt$(comma)ss_cold --at overdrive=$(OVERDRIVES),overdrive)
	$(call PLOT_SIM,channel --corner tt,channel)
	$(MAKE) allpass-plot
	$(PYTHON) doc/plots/plot_trim.py doc/trim_dac.png build/plots/trim_sweep/spec/trim_sweep/*/run.log
	$(PYTHON) doc/plots/plot_delay.py build/plots/overdrive/spec/slicer_overdrive doc/comparator_delay.png tt ss_cold
	$(PYTHON) doc/plots/plot_offset.py $(CAL_VALUES) doc/offset_calibration.png
	$(PYTHON) doc/plots/plot_channel.py build/plots/channel/spec/channel/tt/channel.txt doc/channel.png

clean:
	rm -rf build
