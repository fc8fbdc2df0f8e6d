CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build rx pytest test clean

all: build

# TOOLS
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: setup
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# MAIN JOB
rx: build
	signoff sim signoff/sapiq.toml rx --corner tt

# TESTS
pytest: setup
	python3 -m pytest -q tests

test: build pytest
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build .pytest_cache
