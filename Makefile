PYTHON ?= python3
CONFIG := signoff/amebias.toml
CELLS := core stack_amp stack_bias ref muldiv servo stage lshift tgate
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SEED ?= 7
JOBS ?= 8

.PHONY: all netlist logic typ corners mc wake testmode heat iip3-sweep plots core test pytest signoff clean

all: netlist logic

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

# ANALYST RUNS
typ: all
	signoff sim $(CONFIG) null --corner typ --samples 0

corners: all
	signoff sim -j $(JOBS) $(CONFIG) null --corner typ,slow,fast --samples 0

mc: all
	signoff sim -j $(JOBS) $(CONFIG) null --corner typ --samples 30 --seed $(SEED)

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

# Datasheet plots from the runs of make typ and make iip3-sweep.
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py build/iip3_sweep.log

core:
	@echo "The core layout is not drawn yet (listed in signoff/pending)."; exit 1

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG) | tee build/signoff.log; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: all pytest signoff

clean:
	rm -rf build
