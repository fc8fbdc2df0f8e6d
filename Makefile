CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build layout pex rx crossings startup pytest test clean

all: build

# TOOLS
# Every Python step runs in a virtual environment under build/, because a distribution's python3
# refuses packages installed outside one (PEP 668).
VENV := build/venv
PYTHON := $(VENV)/bin/python

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: setup
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# LAYOUT
# The script is rerun every time because the GDS is cheap to draw and never committed.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mixer.py

# Magic's netlist of the drawn mixer, with its resistor-body nodes removed (doc/notes/pex-body-nodes.md).
# An empty pex makes signoff write Magic's own netlist rather than read ours.
pex: layout setup
	signoff extract signoff/mixer.toml mixer -D pex=
	mkdir -p build/pex
	$(PYTHON) layout/pex.py build/extracted/mixer.spice build/pex/mixer.spice

# MAIN JOB
rx: build pex
	signoff sim signoff/sapiq.toml rx --corner tt

# CROSSINGS OF THE RANGES, OUTSIDE CI
# One bench at one crossing a call, two calls at a time. -k runs every call even after one has
# failed, and -O keeps each call's table together in the output.
CROSSING_CONFIG := signoff/crossings/crossings.toml
CROSSING_CORNERS := ff_hot_low_bcs ff_hot_low_wcs ss_cold_low_bcs ss_hot_low_bcs ff_cold_high_wcs ss_cold_high_wcs
CROSSING_BENCHES := sparam noise trim sensepath rx
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(corner)/$(bench)))

crossings: setup pex
	signoff validate $(CROSSING_CONFIG)
	$(MAKE) --no-print-directory -j 2 -k -O $(addprefix crossing/,$(CROSSING_RUNS))

# Each call's printed table and its CPU time are kept in build/crossings/CORNER/BENCH.log, beside
# the run folder that signoff empties first. --samples 0 keeps the mismatch rows of rx out.
.PHONY: $(addprefix crossing/,$(CROSSING_RUNS))
$(addprefix crossing/,$(CROSSING_RUNS)): crossing/%:
	@mkdir -p build/crossings/$(*D)
	/usr/bin/time -a -o build/crossings/$*.log -f "cpu: %U s user, %S s system, %e s wall" \
	    signoff sim $(CROSSING_CONFIG) $(*F) --corner $(*D) --samples 0 -j 1 --out build/crossings/$* \
	    > build/crossings/$*.log 2>&1; status=$$?; cat build/crossings/$*.log; exit $$status

# LOGIC
# read_slang turns an incomplete always_comb into a loop rather than a latch, and check -assert
# fails on both. vlnggen names its library after the first source ending in .v, so the wrapper is
# linked under that name, and it exits 0 on a failed build, so the library is removed first.
RTL := rtl/calctrl.sv rtl/calctrl_cosim.sv

.PHONY: rtl cosim
rtl:
	yosys -q -p 'read_slang rtl/calctrl.sv; synth -top calctrl; check -assert; select -assert-none t:$$_DLATCH* t:$$_SR_*'
	verilator --lint-only -Wall --top-module calctrl_cosim $(RTL)

cosim: build/rtl/calctrl_cosim.so

build/rtl/calctrl_cosim.so: $(RTL)
	mkdir -p build/rtl
	rm -f $@
	ln -sf ../../rtl/calctrl_cosim.sv build/rtl/calctrl_cosim.v
	cd build/rtl && ngspice vlnggen -- --top-module calctrl_cosim ../../rtl/calctrl.sv calctrl_cosim.v > vlnggen.log 2>&1
	test -s $@ || { cat build/rtl/vlnggen.log; exit 1; }

# MODEL
.PHONY: model
model: build/model/sapiq.osdi

build/model/sapiq.osdi: model/sapiq.va
	mkdir -p build/model
	openvaf model/sapiq.va -o $@

# TESTS
pytest: setup pex model cosim
	$(PYTHON) -m pytest -q tests

# The configurations run side by side on the shared cores rather than one after the other. Each log
# is printed whole once both have ended.
test: build pex model cosim rtl pytest
	rm -rf build/logs && mkdir -p build/logs
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

clean:
	rm -rf build .pytest_cache

# START-UP STUDY, OUTSIDE CI
startup: setup pex
	signoff sim signoff/study/startup.toml startup --corner tt -j 1 --out build/startup
	$(PYTHON) benches/startup_plot.py build/startup/spec/startup/tt doc/notes/startup.png

# IIP2 AND SHIFT AGAINST THE TRIM CODE, OUTSIDE CI
# The extracted mixer is left to `make pex`, because that target redraws and re-extracts every time.
.PHONY: iip2-code
iip2-code: setup model
	signoff sim signoff/study/iip2-code.toml iip2_code --corner tt -j 1 --out build/study/iip2-code
	$(PYTHON) doc/iip2_code_plot.py build/study/iip2-code/spec/iip2_code/tt/iip2-code.csv doc/iip2-code.png
