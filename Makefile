# Chala: benches through signoff, and the project's own tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= ac
CORNER ?= tt

.PHONY: all signoff test bench gmid gain-sigma crossings

all: test signoff

# every configuration, whole; a run passes here on SIGNOFF PASS or OPEN,
# and only SIGNOFF PASS is signed off
signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1; cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

test:
	python3 -m unittest discover -s tests -v

# one bench at one corner while designing
bench:
	signoff sim signoff/chala.toml $(BENCH) --corner $(CORNER)

# gm/ID of the bias unit and every cell pair, and gm*R of stage 1's last
# cell (design review R3); a device read-out needs the schematic
gmid:
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  signoff sim benches/gmid.toml gmid --corner $$corner --schematic --out build/gmid \
	    | grep '^gmid' || exit 1; \
	done

# midband gain spread over 30 mismatch samples at code 8 (design review R4);
# its configuration lies outside signoff/, so CI does not run it
gain-sigma:
	signoff sim benches/gain_sigma.toml ac --corner tt --out build/gain-sigma

# each block's shortest bench at the crossings, then doc/crossings.rst; its
# configuration lies outside signoff/, so CI does not run it
crossings:
	@rm -rf build/crossings && mkdir -p build/crossings/logs
	@plan=$$(python3 benches/crossings.py plan) || exit 1; \
	inputs="cells/*.spice cells/wires/*.spice benches/*.sp benches/*.spice benches/measure.py \
	  benches/crossings.toml signoff/chala.toml signoff/chala.limits.toml"; \
	before=$$(cat $$inputs | md5sum); \
	commit=$$(git describe --always --dirty); \
	start=$$(date +%s); \
	echo "$$plan" | while read bench corner sweep; do \
	  echo "crossings: $$bench at $$corner $$sweep"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner $${sweep:+--at $$sweep} \
	    -j 1 --samples 0 --out build/crossings/$$bench/$$corner \
	    < /dev/null > build/crossings/logs/$$bench.$$corner.log 2>&1; \
	done; \
	elapsed=$$(( $$(date +%s) - start )); \
	changed=$$([ "$$(cat $$inputs | md5sum)" = "$$before" ] || echo --changed); \
	python3 benches/crossings.py write build/crossings/logs doc/crossings.rst \
	  --wall-time $$elapsed --commit $$commit $$changed
