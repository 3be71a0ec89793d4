# ------------------------------------------------------------------------------
# Makefile: sitka-charge build and checks
# ------------------------------------------------------------------------------

CONFIG  := signoff/sitka.toml
BENCHES := leakage gain ratio noise inl recovery hold loop buffer_loop startup power function range

.PHONY: all channel test signoff check $(BENCHES)

all: channel

# channel at the typical corner, every bench
channel:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

test:
	python3 -m pytest -q tests

# whole sign-off; OPEN passes while every miss is listed in signoff/pending
signoff:
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "--- signoff/pending ---"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

check: test signoff
