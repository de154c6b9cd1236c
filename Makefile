PYTHON ?= python3
CONFIG := signoff/amebias.toml
CELLS := core stack_amp stack_bias ref muldiv servo stage lshift tgate
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SEED ?= 7
JOBS ?= 8

.PHONY: all netlist logic logic-bench flow typ corners mc crossings temps wake testmode heat iip3-sweep iip3-spacing mc-split inject model-params model-params-committed model plots core test pytest signoff clean

all: netlist logic build/core/core_pex.spice

# NETLISTS
# Each cell is netlisted in its own folder, so parallel runs never share xschem's scratch files.
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/netlist/$*.d
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile cells/xschemrc -o build/netlist/$*.d $< >build/netlist/$*.d/xschem.log 2>&1
	@test -s build/netlist/$*.d/$*.spice || { cat build/netlist/$*.d/xschem.log; exit 1; }
	mv build/netlist/$*.d/$*.spice $@

# LOGIC
logic: build/logic/ctrl.spice

build/logic/ctrl.spice: rtl/ctrl.sv syn/ctrl.ys syn/ctrl_spice.py
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -s syn/ctrl.ys
	$(PYTHON) syn/ctrl_spice.py build/logic/ctrl_syn.v $@

# Icarus on the RTL and the mapped netlist, then OpenROAD-flow-scripts on the mapped netlist.
logic-bench: logic
	bash tb/run.sh

flow: logic
	bash flow/run.sh

# ANALYST RUNS
typ: all
	signoff sim $(CONFIG) null --corner typ --samples 0

corners: all
	signoff sim -j $(JOBS) $(CONFIG) null --corner typ,slow,fast --samples 0

# The spread over the seeds of the swept copy's null (inull_ma) and of the bias error.
mc: all
	signoff sim -j $(JOBS) --out build/mc $(CONFIG) null --corner typ --samples 30 --seed $(SEED)
	$(PYTHON) -m amebias.spread build/mc/spec/null inull_ma bias_error_pct >build/mc/spread.txt
	cat build/mc/spread.txt

wake: all
	signoff sim $(CONFIG) wake --corner slow --samples 0

testmode: all
	signoff sim $(CONFIG) atest --corner typ --samples 0

# Self-heating of the bias devices on, then off; the difference is recorded in doc/results.rst.
heat: all
	signoff sim -j $(JOBS) --out build/heat_on $(CONFIG) null --corner typ,slow,fast --samples 0
	signoff sim -j $(JOBS) --out build/heat_off $(CONFIG) null --corner typ,slow,fast --samples 0 --at heat=0

# IIP3 against a servo offset of -1.8 mV to +1.8 mV (IC about -15 % to +15 % at typ), next to the DC null.
OFFSETS := -1.8m,-1.2m,-0.6m,0,0.6m,1.2m,1.8m
iip3-sweep: all
	signoff sim -j $(JOBS) --out build/sweep_null $(CONFIG) null --corner typ,slow --samples 0 | tee build/iip3_sweep.log
	signoff sim -j $(JOBS) --out build/sweep_iip3 $(CONFIG) iip3_sweep --corner typ,slow --samples 0 --at voff=$(OFFSETS) | tee -a build/iip3_sweep.log

# IIP3 at typ and slow against tone spacing, with the stage alone beside each run. The table is
# printed even when a run fails, so that the failed runs are listed in it.
SPACINGS := 1e6,2e6,5e6,20e6
iip3-spacing: all
	bash -o pipefail -c 'signoff sim -j $(JOBS) --out build/iip3_spacing $(CONFIG) iip3 --corner typ,slow --samples 0 --at spacing=$(SPACINGS) | tee build/iip3_spacing.log'; \
	sim=$$?; $(PYTHON) -m amebias.spacing build/iip3_spacing/spec/iip3 >build/iip3_spacing.txt; table=$$?; \
	cat build/iip3_spacing.txt; test $$sim -eq 0 -a $$table -eq 0

# Crossing corners outside CI, recorded in doc/results.rst: ss at -40 C and 3.6 V, ff at 85 C and
# 3.0 V, then ss and ff with the passives at the other extreme. iip3 runs with the tones 2 MHz apart.
CROSSINGS := slow_high,fast_low,slow_bcs,fast_wcs
crossings: all
	bash -o pipefail -c 'signoff sim -j $(JOBS) --out build/crossings bench/crossings.toml null supply stab startup atest wake sequence modes vbz --corner $(CROSSINGS) --samples 0 | tee build/crossings.log'
	bash -o pipefail -c 'signoff sim -j $(JOBS) --out build/crossings_iip3 bench/crossings.toml iip3 --corner $(CROSSINGS) --samples 0 --at spacing=2e6 | tee -a build/crossings.log'

# The null bench at the typical process and 3.3 V from -40 to 85 C, on the extracted core, recorded
# in doc/results.rst. build/temps.csv feeds make plots.
TEMPS := temp_m40,temp_m10,temp_27,temp_55,temp_85
temps: all
	bash -o pipefail -c 'signoff sim -j 2 --out build/temps bench/temps.toml null --corner $(TEMPS) --samples 0 | tee build/temps.log'
	$(PYTHON) -m amebias.temps build/temps >build/temps.csv
	cat build/temps.csv

# Ten seeds for each device group with the other groups' mismatch swapped for plain models, then
# DC injections at typ without mismatch. Both are recorded in doc/results.rst.
SPLIT_GROUPS := mos,npn,passive
SPLIT_SAMPLES := 10
mc-split: all
	bash -o pipefail -c 'signoff sim -j $(JOBS) --out build/mc_split $(CONFIG) null_split --corner typ --samples $(SPLIT_SAMPLES) --seed $(SEED) --at group=$(SPLIT_GROUPS) | tee build/mc_split.log'
	$(PYTHON) -m amebias.mismatch split build/mc_split --groups $(SPLIT_GROUPS) --samples $(SPLIT_SAMPLES) >build/mc_split.txt
	cat build/mc_split.txt

inject: all
	$(PYTHON) bench/null_variant.py --list >build/inject_targets.txt
	bash -o pipefail -c 'signoff sim -j $(JOBS) --out build/inject $(CONFIG) null_inject --corner typ --samples 0 --at inject=$$(cat build/inject_targets.txt) | tee build/inject.log'
	$(PYTHON) -m amebias.mismatch inject build/inject --targets $$(cat build/inject_targets.txt) >build/inject.txt
	cat build/inject.txt

# MODEL
# The model bench at typ, then the parameter file with the coefficients of make inject, which must
# have run first; make model sweeps temperature and 500 mismatch draws.
model-params: all
	@test -s build/inject_targets.txt || { echo "model-params: run make inject first"; exit 1; }
	bash -o pipefail -c 'signoff sim --out build/model $(CONFIG) model --corner typ --samples 0 | tee build/model_bench.log'
	$(PYTHON) -m amebias.model_params build/model/spec/model/typ/model_params.json build/inject \
		--targets $$(cat build/inject_targets.txt) >build/model_params.json

# The committed parameter file, read by the model when build/model_params.json is absent: the model
# bench at typ with the injection coefficients recorded in amebias/inject_recorded.json.
model-params-committed: all
	bash -o pipefail -c 'signoff sim --out build/model $(CONFIG) model --corner typ --samples 0 | tee build/model_bench.log'
	$(PYTHON) -m amebias.model_params build/model/spec/model/typ/model_params.json \
		--recorded amebias/inject_recorded.json >build/model_params_committed.json
	mv build/model_params_committed.json amebias/model_params.json

model:
	@mkdir -p build
	bash -o pipefail -c '$(PYTHON) -m amebias.model --temp -40:85 --mc 500 --csv build/model_temps.csv | tee build/model.txt'

# Datasheet plots from the runs of make typ, make iip3-sweep, make temps and make wake. Nothing is
# drawn unless every input is there. PLOTS="bias_temp wake_slow" draws only those.
PLOTS ?=
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py $(PLOTS)

# CORE LAYOUT
# Magic draws the core into build/core. make core extracts it and reruns the null bench, which
# simulates the extracted core wherever signoff/amebias.toml gives core its layout.
.PHONY: core-gds core-png
core-gds: build/core/core.gds

build/core/core.gds: layout/core.tcl
	@mkdir -p build/core
	rm -f build/core/*.mag $@
	cd build/core && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/core.tcl </dev/null >magic.log 2>&1
	@test -s $@ || { cat build/core/magic.log; exit 1; }

# The benches simulate this netlist: Magic's extraction as signoff writes it, with the schematic's
# self-heating switch put back on each junction so that bias_selft reaches the drawn core too.
build/core/core_pex.spice: build/core/core.gds build/netlist/core.spice signoff/core.toml
	signoff extract signoff/core.toml core
	sed -E 's/^(X\S+ .* npn13g2 nx=1)$$/\1 selft={bias_selft}/' build/extracted/core.spice >$@
	@test $$(grep -ci ' npn13g2 ' $@) -eq $$(grep -c 'selft=' $@) || { echo "core_pex: a junction kept no selft"; exit 1; }

core: all
	signoff sim $(CONFIG) null --corner typ --samples 0

# doc/core_layout.png is generated here from the GDS.
core-png: build/core/core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core_png.py -rd gds=build/core/core.gds -rd png=doc/core_layout.png

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/core.toml | tee build/signoff_core.log; \
	tail -n 1 build/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	signoff run $(CONFIG) | tee build/signoff.log; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: all pytest signoff

clean:
	rm -rf build
