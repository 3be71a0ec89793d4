# ------------------------------------------------------------------------------
# Makefile: sitka-charge build and checks
# ------------------------------------------------------------------------------

CONFIG     := signoff/sitka.toml
CSA_CONFIG := signoff/csa.toml
BENCHES := leakage gain ratio noise inl recovery hold loop buffer_loop power function range gate tau headroom

.PHONY: all channel test signoff check noise-table layout layout-plot $(BENCHES)

all: channel

# channel at the typical corner, every bench of the configuration
# A bench that misses a row or fails is listed at the end and the others still run.
channel:
	@benches=$$(awk '/^\[/ { section = $$1 } section == "[[bench]]" && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(CONFIG)); \
	[ -n "$$benches" ] || { echo "no bench found in $(CONFIG)"; exit 1; }; \
	failed=""; \
	for bench in $$benches; do \
		signoff sim $(CONFIG) $$bench --corner tt || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "missed a row or failed at tt:$$failed"; exit 1; fi; \
	echo "every bench met its rows at tt"

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

test:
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

check: test signoff

# integrated noise by device group at tt and ss_hot, into doc/noise_table.rst
# A missed row still leaves its run folder, and the rerun and table steps
# refuse a folder that is incomplete or whose contributions do not add up.
NOISE_RUNS := build/signoff/sitka.sim.noise/spec/noise

noise-table:
	-signoff sim $(CONFIG) noise --corner tt
	python3 -m sitka.noise_table rerun $(NOISE_RUNS)/tt build/noise_table/tt
	-signoff sim $(CONFIG) noise --corner ss_hot
	python3 -m sitka.noise_table rerun $(NOISE_RUNS)/ss_hot build/noise_table/ss_hot
	python3 -m sitka.noise_table table build/noise_table/tt build/noise_table/ss_hot --output doc/noise_table.rst

# drawn CSA core; the GDS stays in build/
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	@mkdir -p build/gds
	$(KLAYOUT) -rd output=build/gds/sitka_csa.gds -r layout/sitka_csa.py

# picture of the drawn core
layout-plot: layout
	$(KLAYOUT) -rd input=build/gds/sitka_csa.gds -rd output=doc/sitka_csa_layout.png -r layout/plot_csa.py
