# Ludref build and checks

PYTHON ?= python3
CONFIG := signoff/ludref.toml
DRAWN := signoff/ludref_core.toml signoff/ludref_dvcc.toml signoff/ludref_trim.toml signoff/ludref_mirror.toml signoff/ludref_curv.toml signoff/ludref_ls.toml signoff/ludref_startup.toml signoff/ludref_top.toml
BENCHES := trim tc line wake ramp ramp_late supply vddd loop
GENERATED := build/gen/ludref_core.spice build/gen/ludref_trim.spice
LEAVES := ludref_core ludref_dvcc ludref_trim ludref_mirror ludref_curv ludref_ls ludref_startup
CROSSINGS := slow_cold_high,fast_hot_low,slow_cold_bcs,fast_hot_wcs
CROSSING_BENCHES := trim tc curv line wake reenable brownout brownout_slow sampling ramp ramp_late supply vddd loop

.PHONY: all deps netlists schematics layout top layout-png extracted extracted-top characterise test pytest signoff signoff-runs crossings plots shares record clean

all: deps netlists characterise

# Install the Python packages that the measurements and plots import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy pytest matplotlib klayout

# Type out the regular netlists again; signoff compares them with ip/
netlists: $(GENERATED)

build/gen/ludref_core.spice: ip/ludref_core.py
	$(PYTHON) ip/ludref_core.py $@

build/gen/ludref_trim.spice: ip/ludref_trim.py
	$(PYTHON) ip/ludref_trim.py $@

# Copy the typed-out netlists over the committed ones, after a generator changed
# The drawn core takes its unit counts from its generator, so a planted fault
# in the generator needs this before its layout can be extracted.
schematics: $(GENERATED)
	cp build/gen/ludref_core.spice ip/ludref_core.spice
	cp build/gen/ludref_trim.spice ip/ludref_trim.spice

# Draw the GDS of every drawn leaf with the klayout module in PYTHON_EXE
# The scripts are fast, so they always run, and a planted fault's patch is
# never hidden behind an older GDS.
layout:
	@if [ -z "$(PYTHON_EXE)" ]; then \
		echo "make layout: set PYTHON_EXE to a Python that has the klayout module" >&2; exit 1; \
	fi
	$(PYTHON_EXE) layout/ludref_gds.py

# Place the leaves in the top cell ludref and write its LEF abstract
top: layout
	$(PYTHON_EXE) layout/ludref_top.py
	$(PYTHON_EXE) layout/ludref_lef.py build/gds/ludref.gds ludref build/lef/ludref.lef

# Draw the layout pictures doc/*_layout.png from the built GDS, the tall
# cells narrower to keep each picture small
layout-png: top
	$(PYTHON_EXE) layout/ludref_png.py ludref_core
	$(PYTHON_EXE) layout/ludref_png.py ludref_dvcc
	$(PYTHON_EXE) layout/ludref_png.py ludref_curv
	$(PYTHON_EXE) layout/ludref_png.py ludref_ls
	$(PYTHON_EXE) layout/ludref_png.py ludref_startup
	$(PYTHON_EXE) layout/ludref_png.py ludref_trim 700
	$(PYTHON_EXE) layout/ludref_png.py ludref_mirror 300
	$(PYTHON_EXE) layout/ludref_png.py ludref 1100

# Extract every drawn leaf and lump its rppd bodies onto the units' terminals
# Only Magic's .ext, left in the work folder of signoff extract, names each
# unit's body. The leaf's view is unset during the extraction because it is
# made from it, and the old view is removed first, so a failed step leaves
# none behind.
extracted: layout
	@for cell in $(LEAVES); do \
		rm -f build/lumped/$$cell.spice; \
		signoff extract -D lumped= signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) layout/lumped_view.py build/extracted/$$cell.spice build/lumped/$$cell.spice \
			--ext build/signoff/$$cell.extract.$$cell/cells/$$cell/flat.ext --schematic ip/$$cell.spice || exit 1; \
	done

# Extract the whole IP from the top cell in the same way, with the npn13G2
# switches of the core's schematic
extracted-top: top
	rm -f build/lumped/ludref.spice
	signoff extract -D lumped= signoff/ludref_top.toml ludref
	$(PYTHON) layout/lumped_view.py build/extracted/ludref.spice build/lumped/ludref.spice \
		--ext build/signoff/ludref_top.extract.ludref/cells/ludref/flat.ext --schematic ip/ludref_core.spice

# Run every bench once at the typical corner
characterise: netlists layout extracted
	@for bench in $(BENCHES); do \
		echo "== $$bench at typical"; \
		signoff sim $(CONFIG) $$bench --corner typical --samples 0 || exit 1; \
	done

# Run the pytest cases beside the sign-off runs, which take every core for
# minutes, and print their log once both have ended
test: netlists extracted extracted-top
	@$(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & pytest_pid=$$!; \
	$(MAKE) --no-print-directory signoff-runs; signoff_status=$$?; \
	wait $$pytest_pid; pytest_status=$$?; \
	cat build/pytest.log; \
	echo "make test: pytest exit $$pytest_status, signoff exit $$signoff_status"; \
	[ $$signoff_status -eq 0 ] && [ $$pytest_status -eq 0 ]

pytest:
	$(PYTHON) -m pytest -v tests

signoff: netlists extracted extracted-top signoff-runs

# The top cell's configuration, on two cores, and the leaves' ones, one after
# another on one core, run beside the whole reference's, whose benches take
# every core for most of the run but leave cores idle while its planted
# faults run. Every configuration runs even when an earlier one fails.
LEAF_CONFIGS := $(filter-out signoff/ludref_top.toml,$(DRAWN))

signoff-runs:
	@mkdir -p build
	@signoff run signoff/ludref_top.toml -j 2 > build/top.log 2>&1 & top_pid=$$!; \
	( status=0; for config in $(LEAF_CONFIGS); do signoff run $$config -j 1 || status=1; done; exit $$status ) \
		> build/leaves.log 2>&1 & leaves_pid=$$!; \
	signoff run $(CONFIG); config_status=$$?; \
	wait $$top_pid; top_status=$$?; \
	wait $$leaves_pid; leaves_status=$$?; \
	cat build/leaves.log build/top.log; \
	echo "make signoff-runs: $(CONFIG) exit $$config_status, leaves exit $$leaves_status, top cell exit $$top_status"; \
	[ $$config_status -eq 0 ] && [ $$leaves_status -eq 0 ] && [ $$top_status -eq 0 ]

# Run the benches at the four crossings, outside CI; JOBS=N limits the cores
crossings: netlists layout extracted
	signoff sim crossings/ludref_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		$(if $(JOBS),-j $(JOBS)) --out build/crossings
	$(PYTHON) crossings/table.py build/crossings/spec/values.csv $(CROSSINGS) > build/crossings/crossings.md
	cat build/crossings/crossings.md

# Split the untrimmed spread by device group, outside CI (about 7 minutes on 3 cores)
shares:
	$(PYTHON) benches/shares.py

# Draw the datasheet plots doc/*.png from the bench folders of the last signoff run
plots:
	$(PYTHON) doc/plots.py build/signoff/ludref/spec doc

# Record the model at every code, both supply ends and 1 C steps, with the
# parameters that the last sign-off run fitted, and draw doc/model_record.png
record:
	$(PYTHON) model/record.py build/signoff/ludref/spec build/record doc/model_record.png

clean:
	rm -rf build
