# Chala: benches through signoff, and the project's own tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= ac
CORNER ?= tt

.PHONY: all signoff test bench gmid gain-sigma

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
