CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build layout rx crossings pytest test clean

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

# MAIN JOB
rx: build
	signoff sim signoff/sapiq.toml rx --corner tt

# CROSSINGS OF THE RANGES, OUTSIDE CI
crossings: setup
	python3 benches/crossings.py

# TESTS
pytest: setup
	python3 -m pytest -q tests

test: build layout pytest
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build .pytest_cache
