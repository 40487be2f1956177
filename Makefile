# Chala: benches through signoff, and the project's own tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= ac
CORNER ?= tt

LAYOUTS := $(addprefix build/layout/,chala_stage1.gds chala_stage2.gds chala_input.gds chala_bias.gds chala_dcoc.gds \
  chala.gds chala.lef)

.PHONY: all signoff test bench gmid gain-sigma trim-held-out layout top-wires pictures crossings plots ber flow characteristics

# matplotlib for the datasheet curves, in a venv of the project's own
VENV := build/venv

all: test signoff

# every configuration, whole; a run passes here on SIGNOFF PASS or OPEN,
# and only SIGNOFF PASS is signed off
signoff: layout
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1; cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# the views' tests read the LEF that layout writes
test: $(VENV)/bin/python layout
	$(VENV)/bin/python -m unittest discover -s tests -v

$(VENV)/bin/python: doc/requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r doc/requirements.txt

# every block's script, then the macro's, which reads their layouts
# Magic leaves with status 0 even when a script stops on an error, so each
# log and the written files are checked as well.
LAYOUT_SCRIPTS := $(filter-out layout/common.tcl layout/chala.tcl,$(wildcard layout/*.tcl)) $(wildcard layout/chala.tcl)

layout:
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	@for script in $(LAYOUT_SCRIPTS); do \
	  log=build/layout/$$(basename $$script .tcl).log; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    $$script < /dev/null > $$log 2>&1; status=$$?; \
	  if [ $$status -ne 0 ] || grep -q '^Error' $$log; then \
	    echo "layout: $$script failed" >&2; tail -n 20 $$log; exit 1; \
	  fi; \
	done
	@for file in $(LAYOUTS); do \
	  test -s $$file || { echo "layout: $$file was not written" >&2; exit 1; }; \
	done
	@echo "layout: $(LAYOUTS)"

# the top cell's own wiring, extracted with the blocks taken out, as the
# wire loads that signoff/chala.toml's benches attach above the schematic
# top cell (cells/wires/chala.spice, a generated file)
top-wires: layout
	python3 layout/top_wires.py

# one bench at one corner while designing, with the drawn stages
bench: layout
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
gain-sigma: layout
	signoff sim benches/gain_sigma.toml ac --corner tt --out build/gain-sigma

# the trim over 8 samples at each of tt, ss and ff from another draw than the
# trim rows' own; nothing in the search was set on these samples (outside CI)
trim-held-out: layout
	signoff sim signoff/chala.toml trim --seed 2 --corner tt,ss_hot,ff_cold -j 8 --out build/trim-held-out

# each block's shortest bench at the crossings, then doc/crossings.rst; its
# configuration lies outside signoff/, so CI does not run it
crossings: layout
	@rm -rf build/crossings && mkdir -p build/crossings/logs
	@plan=$$(python3 benches/crossings.py plan) || exit 1; \
	inputs="cells/*.spice cells/wires/*.spice layout/*.tcl benches/*.sp benches/*.spice benches/*.py \
	  benches/*.sv model/*.sv rtl/*.sv rtl/tb/*.sv benches/crossings.toml signoff/chala.toml signoff/chala.limits.toml"; \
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

# pictures of the drawn stages for the design notes (outside CI)
pictures: layout
	$${PYTHON_EXE:?needs the Python that has the klayout module} doc/plot_layout.py

# the trim logic through the stock flow, as the flow bench runs it
flow:
	bash flow/run.sh

# bit errors against input amplitude on the model, over a long Manchester
# record at tt, for a slicer that needs 50 mV and one of zero threshold
# (outside CI)
ber: layout
	@rm -rf build/ber && mkdir -p build/ber
	signoff sim signoff/chala.toml model --corner tt --out build/ber/blocks
	python3 benches/ber.py --corner tt build/ber/blocks/spec/model/tt/model_parameters.svh build/ber/ber.csv

# the datasheet's curves (outside CI); each run below is named in the datasheet
plots: layout ber $(VENV)/bin/python
	@rm -rf build/plots && mkdir -p build/plots
	signoff sim signoff/chala.toml ac --at trim_code=8 --samples 0 -j 8 --out build/plots/extracted
	signoff sim signoff/chala.toml ac --at trim_code=8 --samples 0 -j 8 --schematic --out build/plots/schematic
	signoff sim signoff/chala.toml burst --corner tt --at trim_code=8 --out build/plots/burst
	signoff sim signoff/chala.toml trim --samples 0 -j 8 --out build/plots/trim
	signoff sim signoff/chala.toml offset -j 8 --out build/plots/offset
	cp build/ber/ber.csv build/plots/ber.csv
	$(VENV)/bin/python doc/plots.py build/plots doc/plots


# the datasheet's and the README's tables, from the last whole sign-off run
# of each configuration in build/signoff
characteristics:
	python3 doc/characteristics.py --readme README.md doc/characteristics_chala.rst \
	  "From \`\`signoff run signoff/chala.toml\`\` of $$(date -r build/signoff/chala/report.json +%F), with every block extracted." \
	  signoff/chala.toml build/signoff/chala/spec/values.csv
	python3 doc/characteristics.py --readme README.md doc/characteristics_blocks.rst \
	  "From \`\`signoff run\`\` of each block's configuration, $$(date -r build/signoff/chala_dcoc/report.json +%F)." \
	  signoff/chala_stage1.toml build/signoff/chala_stage1/spec/values.csv \
	  signoff/chala_stage2.toml build/signoff/chala_stage2/spec/values.csv \
	  signoff/chala_input.toml build/signoff/chala_input/spec/values.csv \
	  signoff/chala_dcoc.toml build/signoff/chala_dcoc/spec/values.csv \
	  signoff/chala_bias.toml build/signoff/chala_bias/spec/values.csv
	python3 doc/characteristics.py --readme README.md doc/characteristics_macro.rst \
	  "From \`\`signoff run signoff/chala_macro.toml\`\` of $$(date -r build/signoff/chala_macro/report.json +%F), the assembled macro extracted flat." \
	  signoff/chala_macro.toml build/signoff/chala_macro/spec/values.csv
