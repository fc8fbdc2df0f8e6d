CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build layout pex rx crossings pytest test clean

all: build

# TOOLS
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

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
	python3 layout/pex.py build/extracted/mixer.spice build/pex/mixer.spice

# MAIN JOB
rx: build pex
	signoff sim signoff/sapiq.toml rx --corner tt

# CROSSINGS OF THE RANGES, OUTSIDE CI
crossings: setup
	python3 benches/crossings.py

# TESTS
pytest: setup pex
	python3 -m pytest -q tests

# The configurations run side by side on the shared cores rather than one after the other. Each log
# is printed whole once both have ended.
test: build pex pytest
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
