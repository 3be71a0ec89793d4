# ------------------------------------------------------------------------------
# Makefile: sitka-charge build and checks
# ------------------------------------------------------------------------------

SHELL      := /bin/bash

CONFIG     := signoff/sitka.toml
CSA_CONFIG := signoff/csa.toml
BENCHES := leakage gain ratio noise inl recovery hold loop buffer_loop servo_loop power function range gate tau fraction headroom startup model

.PHONY: schematic characteristics all channel python-packages plot-packages test signoff check noise-table layout layout-plot nodeset headroom-schematic crossings event-rate restorer records plots $(BENCHES)

all: channel

# Python packages the project imports, installed where they are missing
python-packages:
	@python3 -c "import numpy, scipy, pytest" 2>/dev/null || \
		python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest

plot-packages: python-packages
	@python3 -c "import matplotlib" 2>/dev/null || \
		python3 -m pip install --quiet --disable-pip-version-check matplotlib

# Every bench of the configuration at the typical corner, side by side on the
# cores, without the mismatch samples (make check runs those). A bench that
# misses a row or fails is listed at the end and the others still run. The
# target fails on a missed row that is neither a stretch row nor listed in
# signoff/pending (python3 -m sitka.rows), or when no table was written.
CHANNEL_LOG := build/channel.log

channel: python-packages layout
	@benches=$$(awk '/^\[/ { section = $$1 } section == "[[bench]]" && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(CONFIG)); \
	[ -n "$$benches" ] || { echo "no bench found in $(CONFIG)"; exit 1; }; \
	mkdir -p build; \
	signoff sim $(CONFIG) $$benches --corner tt --samples 0 2>&1 | tee $(CHANNEL_LOG); status=$${PIPESTATUS[0]}; \
	table="$$(grep -o 'runs in [^ ]*' $(CHANNEL_LOG) | tail -n 1 | cut -d' ' -f3)/table.md"; \
	echo; echo "--- rows at tt ---"; \
	if [ -f "$$table" ]; then cat "$$table"; else echo "no table written ($$table)"; exit 1; fi; \
	echo; echo "--- rows against signoff/pending (signoff sim exit status $$status) ---"; \
	python3 -m sitka.rows $(CHANNEL_LOG) --limits signoff/sitka.limits.toml $(CONFIG) --pending signoff/pending --prefix sitka:spec:

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

test: plot-packages
	python3 -m pytest -q tests

# whole sign-off; OPEN passes while every miss is listed in signoff/pending
# Both configurations run side by side, the channel on the extracted CSA.
signoff: layout
	@mkdir -p build
	@start=$$(date +%s); \
	signoff run $(CONFIG) > build/signoff.log 2>&1 & channel=$$!; \
	signoff run $(CSA_CONFIG) > build/signoff_csa.log 2>&1 & csa=$$!; \
	wait $$channel; wait $$csa; \
	cat build/signoff_csa.log build/signoff.log; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	tail -n 1 build/signoff_csa.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' && \
	tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

# The schematic headroom runs beside the sign-off, on the cores it leaves.
check: test
	$(MAKE) -j2 --output-sync=target signoff headroom-schematic

# The extracted CSA's devices are renumbered, so the headroom bench cannot read
# their saturation voltages there (signoff/pending, headroom rows). Its rows
# are checked on the schematic at every corner instead.
headroom-schematic:
	signoff sim $(CONFIG) headroom --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot

# integrated noise by device group at tt and ss_hot, into doc/noise_table.rst
# On the schematic, because the extracted CSA's devices are renumbered.
# A missed row still leaves its run folder, and the rerun and table steps
# refuse a folder that is incomplete or whose contributions do not add up.
NOISE_RUNS := build/signoff/sitka.sim.noise/spec/noise

noise-table:
	-signoff sim $(CONFIG) noise --schematic --corner tt
	python3 -m sitka.noise_table rerun $(NOISE_RUNS)/tt build/noise_table/tt
	-signoff sim $(CONFIG) noise --schematic --corner ss_hot
	python3 -m sitka.noise_table rerun $(NOISE_RUNS)/ss_hot build/noise_table/ss_hot
	python3 -m sitka.noise_table table build/noise_table/tt build/noise_table/ss_hot --output doc/noise_table.rst

# operating-point hints of every bench (benches/nodeset.inc), written from the
# RESET-high, low-range operating point at ss_cold on the schematic, each
# level moving with the supply by its slope between 3.0 and 3.6 V at ff_cold
nodeset:
	signoff sim benches/extra.toml opdump --corner ss_cold --schematic
	signoff sim benches/extra.toml opdump --corner ff_cold --schematic --at vdd=3.0,3.6 --out build/signoff/nodeset_supply
	python3 -m sitka.nodeset build/signoff/extra.sim.opdump/spec/opdump/ss_cold/run.log \
		--supply build/signoff/nodeset_supply/spec/opdump/ff_cold_vdd_3.0/run.log \
		build/signoff/nodeset_supply/spec/opdump/ff_cold_vdd_3.6/run.log

# The crossing corners of benches/crossings.toml, outside CI: each block's
# shortest bench (CSA loop, buffer loop, replica servo loop, bootstrap
# fraction, replica gate, discharge tau, power, test-pulse function) and
# hold, recovery and startup.
# doc/crossings.rst keeps the results; a miss does not stop the others.
CROSSINGS := ss_cold_3v6,ff_hot_3v0,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot

crossings: layout
	-signoff sim benches/crossings.toml loop buffer_loop servo_loop fraction gate tau power function hold recovery startup --corner $(CROSSINGS) --samples 0 -j 6

# The rated event rate, outside CI: full-scale events of one sign every 50 us
# and every 100 us in the high range for 25 ms, over three restorer time
# constants, both signs, at the corners that bound the discharge (README,
# operating conditions). A run took about 20 min of CPU at ss_cold.
EVENT_CORNERS := ff_cold,ss_cold
EVENT_PERIODS := 50u,100u

event-rate: layout
	-signoff sim benches/extra.toml events --corner $(EVENT_CORNERS) --at period=$(EVENT_PERIODS) --at sign=-1,1 --at range=0 -j 6

# Unit 0's restorer current over a full-scale event of each sign in the high
# range, outside CI, at the corners that bound the restorer (README, section
# 2). A corner takes about 5 min of CPU.
RESTORER_CORNERS := ff_cold,ss_cold

restorer: layout
	-signoff sim benches/extra.toml restorer --corner $(RESTORER_CORNERS) -j 2

# drawn CSA core; the GDS stays in build/
# The kit's PCell library writes preprocessed modules under a fixed name in
# the temporary folder, so each run gets its own folder, or layouts built side
# by side (the planted faults) remove each other's files.
KLAYOUT = mkdir -p $(CURDIR)/build/tmp && TMPDIR=$$(mktemp -d $(CURDIR)/build/tmp/klayout.XXXXXX) \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	@mkdir -p build/gds
	$(KLAYOUT) -rd output=build/gds/sitka_csa.gds -r layout/sitka_csa.py

# picture of the drawn core
layout-plot: layout
	$(KLAYOUT) -rd input=build/gds/sitka_csa.gds -rd output=doc/sitka_csa_layout.png -r layout/plot_csa.py

# Records too long for CI, from the channel model at tt, into doc/records.rst
# and doc/plots/records_*.png
MODEL_RUN := build/signoff/sitka.sim.model/spec/model/tt

records: plot-packages layout
	signoff sim $(CONFIG) model --corner tt
	python3 -m sitka.records $(MODEL_RUN) --output doc \
		--run-name "signoff sim $(CONFIG) model --corner tt at commit $$(git rev-parse --short HEAD)"

# Datasheet plots from runs of the extracted channel and the model, into doc/plots
PLOT_TT := build/signoff/sitka.sim.inl+recovery+loop+startup+model/spec

plots: plot-packages layout
	-signoff sim $(CONFIG) noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
	-signoff sim $(CONFIG) inl recovery loop startup model --corner tt
	python3 -m sitka.plots --noise build/signoff/sitka.sim.noise/spec/noise --tt $(PLOT_TT) --output doc/plots \
		--run-name "signoff sim $(CONFIG) noise (five corners), inl recovery loop startup model --corner tt at commit $$(git rev-parse --short HEAD)"

# Every bench but headroom on the schematics at the five corners, for the
# schematic columns of the datasheet (headroom comes from headroom-schematic)
SCHEMATIC_LOG := build/schematic.log
EXTRACTED_RUN ?= make check at commit $(shell git rev-parse --short HEAD)
SCHEMATIC_RUN ?= make schematic at commit $(shell git rev-parse --short HEAD)

schematic: python-packages
	@benches=$$(awk '/^\[/ { section = $$1 } section == "[[bench]]" && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(CONFIG) | grep -v '^headroom$$'); \
	mkdir -p build; \
	signoff sim $(CONFIG) $$benches --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 2>&1 | tee $(SCHEMATIC_LOG)

# doc/characteristics.rst from the sign-off of make check (extracted CSA) and
# the schematic runs above
characteristics: python-packages
	python3 -m sitka.characteristics --limits signoff/sitka.limits.toml signoff/sitka.toml \
		--extracted build/signoff/sitka/spec/values.csv \
		--schematic "$$(grep -o 'runs in [^ ]*' $(SCHEMATIC_LOG) | tail -n 1 | cut -d' ' -f3)/values.csv" \
			build/signoff/sitka.sim.headroom/spec/values.csv \
		--extracted-run "$(EXTRACTED_RUN)" --schematic-run "$(SCHEMATIC_RUN)" \
		--output doc/characteristics.rst

