PYTHON ?= python3
STIM := build/stim

# the layout scripts need KLayout's Python; python3 has no klayout module
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),$(error PYTHON_EXE must name the Python that has the klayout module))
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all stimuli seq flow cosim layout plot test pytest signoff demo clean crossed crossed-runs skew-mismatch skew-runs

all: cells/ventap_array.spice layout seq cosim stimuli

cells/ventap_array.spice: ventap/array_netlist.py ventap/coefficients.py
	$(PYTHON) -m ventap.array_netlist > $@.tmp
	mv $@.tmp $@

layout: build/layout/ventap_array.gds

build/layout/ventap_array.gds: layout/ventap_array.py cells/ventap_array.spice ventap/placement.py ventap/array_netlist.py
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/ventap_array.py $@

plot: doc/ventap_array.png

doc/ventap_array.png: build/layout/ventap_array.gds layout/plot_array.py
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/plot_array.py $< $@

stimuli: $(STIM)/.done
$(STIM)/.done: benches/stimuli.py ventap/modulator.py ventap/stimulus.py ventap/seq_latches.py build/ventap_seq_gates.spice
	$(PYTHON) -m benches.stimuli $(STIM) build/ventap_seq_gates.spice
	touch $@

seq: build/ventap_seq_gates.spice

build/ventap_seq_gates.spice: rtl/ventap_seq.sv flow/seq_synth.sh
	mkdir -p build
	sh flow/seq_synth.sh $@

# the sequencer through the kit's OpenROAD flow, timed at the slow and fast corners
flow:
	sh benches/flow.sh

cosim: build/ventap_seq_cosim.so

# vlnggen names its library after the first .v argument and exits 0 even
# when verilator fails, hence the link and the final test
build/ventap_seq_cosim.so: rtl/ventap_seq_cosim.sv rtl/ventap_seq.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/ventap_seq_cosim.sv build/cosim/ventap_seq_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module ventap_seq_cosim ventap_seq_cosim.v ../../rtl/ventap_seq.sv > vlnggen.log 2>&1
	test -f build/cosim/ventap_seq_cosim.so
	cp build/cosim/ventap_seq_cosim.so $@

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ventap_array.toml
	signoff run signoff/ventap.toml

# model bench at tt on the extracted array, about 14 minutes on one core:
# the frequency response of the circuit and the model, and the model's spectrum
demo: all
	$(PYTHON) -m benches.demo build/demo doc

# the datasheet's curves from the run folders of a sign-off run
SPEC = build/signoff/ventap/spec
.PHONY: plots
plots:
	$(PYTHON) -m benches.datasheet_plots $(SPEC) doc

# the stream bench's bits through the model at tt, outside CI; STREAM and
# MODEL name the run folders of a stream bench and a model bench, both at tt
.PHONY: model-check
model-check: stimuli
	$(PYTHON) -m benches.model --check $(or $(STREAM),$(error STREAM must name a stream bench run folder)) \
		$(or $(MODEL),$(error MODEL must name a model bench run folder))

# crossed corners, run once outside CI: each block's shortest bench at every
# crossing, three runs at a time, and the wake bench at the sequencer's least
# wake_cycles at the two crossings where the kick replica leaves the largest
# residue. A run that fails still leaves its output, and its missing figures
# count as misses in the table.
CROSSINGS := sf fs ss_cold_1v32 ff_hot_1v08 ss_cold_bcs ff_hot_wcs
CROSSED_RUNS := build/crossed/wake/ss_cold_1v32.out build/crossed/wake/ff_hot_1v08.out \
	$(foreach bench,impulse pd skew,$(foreach corner,$(CROSSINGS),build/crossed/$(bench)/$(corner).out))
REVISION = { git rev-parse --short HEAD; git status --porcelain -- cells benches ventap signoff corners | grep -q . && echo with uncommitted changes || true; }

# make crossed MIN_WAKE_CYCLES=N runs the wake at N instead, and the table
# then says that the value was not read from the RTL
MIN_WAKE_CYCLES = $(or $(shell $(PYTHON) -m ventap.crossed --min-wake-cycles rtl/ventap_seq.sv),$(error MIN_WAKE_CYCLES could not be read from rtl/ventap_seq.sv))

crossed: all
	rm -rf build/crossed
	mkdir -p build/crossed
	$(REVISION) > build/crossed/revision
	echo "$(MIN_WAKE_CYCLES) $(origin MIN_WAKE_CYCLES)" > build/crossed/wake_cycles
	$(MAKE) -j3 crossed-runs
	$(PYTHON) -m ventap.crossed corners/crossed.toml build/crossed doc/crossed_corners.rst

crossed-runs: $(CROSSED_RUNS)

build/crossed/wake/%.out:
	mkdir -p $(@D)
	-/usr/bin/time -f "%U %S %e" -o build/crossed/wake/$*.time signoff sim corners/crossed.toml \
		wake --corner $* --at wake_cycles=$(MIN_WAKE_CYCLES) --out build/crossed/wake/$* > $@ 2>&1

build/crossed/%.out:
	mkdir -p $(@D)
	-/usr/bin/time -f "%U %S %e" -o build/crossed/$*.time signoff sim corners/crossed.toml \
		$(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) --out build/crossed/$* > $@ 2>&1

# tap skew: ten fixed seeds of mismatch at tt, and the three locked corners
# without mismatch
SKEW_SEEDS := 10
SKEW_JOBS ?= 3

skew-mismatch: all
	rm -rf build/skew
	mkdir -p build/skew
	$(REVISION) > build/skew/revision
	$(MAKE) -j2 skew-runs
	$(PYTHON) -m ventap.tap_skew build/skew doc/tap_skew.rst

skew-runs: build/skew/corners.out build/skew/mismatch.out

build/skew/corners.out:
	/usr/bin/time -f "%U %S %e" -o build/skew/corners.time signoff sim corners/crossed.toml skew \
		--corner tt,ss_cold,ff_hot -j 1 --out build/skew/corners > $@.tmp 2>&1
	mv $@.tmp $@

build/skew/mismatch.out:
	/usr/bin/time -f "%U %S %e" -o build/skew/mismatch.time signoff sim corners/crossed.toml skew \
		--corner tt --samples $(SKEW_SEEDS) -j $(SKEW_JOBS) --out build/skew/mismatch > $@.tmp 2>&1
	mv $@.tmp $@

clean:
	rm -rf build spec
