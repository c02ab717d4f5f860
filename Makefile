# Ludref build and checks

PYTHON ?= python3
CONFIG := signoff/ludref.toml
BENCHES := trim tc line wake ramp supply loop
GENERATED := build/gen/ludref_core.spice build/gen/ludref_trim.spice

.PHONY: all deps netlists characterise test pytest signoff plots clean

all: deps netlists characterise

# Install the Python packages that the measurements and plots import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy pytest matplotlib

# Type out the regular netlists again; signoff compares them with ip/
netlists: $(GENERATED)

build/gen/ludref_core.spice: ip/ludref_core.py
	$(PYTHON) ip/ludref_core.py $@

build/gen/ludref_trim.spice: ip/ludref_trim.py
	$(PYTHON) ip/ludref_trim.py $@

# Run every bench once at the typical corner
characterise: netlists
	@for bench in $(BENCHES); do \
		echo "== $$bench at typical"; \
		signoff sim $(CONFIG) $$bench --corner typical --samples 0 || exit 1; \
	done

test: netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: netlists
	signoff run $(CONFIG)

# Draw the datasheet plots doc/*.png from the last signoff run's tc and wake folders
plots:
	$(PYTHON) doc/plots.py build/signoff/ludref/spec doc

clean:
	rm -rf build
