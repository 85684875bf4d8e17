# shamod: netlists, simulation, tests and sign-off.
#   make netlist   write cells/*.spice from cells/*.sch with xschem (committed, generated files)
#   make sim       the main job: the modulator at tt on DC inputs of +0.4 V and -0.4 V, two concurrent runs
#   make check     the tests of the benches' measurement scripts (pytest)
#   make test      fresh netlists, the tests and the layout, then signoff run on each configuration in
#                  signoff/, then the pending list
#   make signoff   signoff run alone
#   make layout    draw the amplifier and its switch cells with Magic (build/layout/*.gds) and extract
#                  them for the modulator's benches (build/layout/CELL.spice, fingers joined)
#   make layout-png  the amplifier's layout as doc/ota_layout.png, with KLayout
#   make cases     write the decimator's test bitstreams, tests/cases/decim_*.bits (committed, generated files)
#   make decim     the decimator's bench alone (Icarus against the model), through signoff sim
#   make model-level, model-spectrum, model-versus   records too long for CI, on the model (build/records/)
#   make flow      the decimator through the stock OpenROAD flow in build/flow, with its slack and violations
#   make flow-png  the decimator's routed layout as doc/sinc3_layout.png, with KLayout
#   make noise     the integrators' noise from .noise at tt and ss_hot, with a seeded transient cross-check
#   make lp-corners  the low-power modulator (mod_dc_lp at 6.4 MHz) at every corner, through signoff sim
PDKX   ?= $(PDK_ROOT)/sky130A/libs.tech/xschem
XSCHEM ?= xschem
CELLS  := ota tgate tgate_wide vcmi_switch comparator clkgen dacsel bias
SCH    := $(CELLS:%=cells/%.sch)
CONFIG := signoff/shamod.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC  ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT ?= klayout
# signoff's runs at once: the cores this process may use
JOBS   ?= $(shell nproc)

.PHONY: netlist netlist-fresh sim check test signoff crossings layout layout-png flow flow-png spectrum int1-fit \
	cases decim clean model-level model-spectrum model-versus noise lp-corners

# xschem writes the netlist, then the absolute sch_path line is replaced by a fixed header, so
# that a netlist written in any clone equals the committed one.
define xnetlist
	@mkdir -p $(2) "$$HOME/.xschem"
	@set -e; for c in $(CELLS); do \
	  rm -rf $(2)/.tmp.$$c; \
	  $(XSCHEM) -n -s -q -x --rcfile $(PDKX)/xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(2)/.tmp.$$c cells/$$c.sch >/dev/null 2>&1 || true; \
	  test -s $(2)/.tmp.$$c/$$c.spice || { echo "xschem wrote no netlist for cells/$$c.sch" >&2; exit 1; }; \
	  { echo "** Generated file: written by xschem from cells/$$c.sch (make netlist). Do not edit."; \
	    grep -v '^\*\* sch_path:' $(2)/.tmp.$$c/$$c.spice; } > $(2)/$$c.spice; \
	  rm -rf $(2)/.tmp.$$c; \
	done
endef

netlist:
	$(call xnetlist,$(CELLS),cells)

netlist-fresh:
	$(call xnetlist,$(CELLS),build/netlist)

sim:
	python3 benches/mod_main.py

# pytest exits 5 when it collects no test: that is a failure too.
check:
	@python3 -m pytest tests; rc=$$?; \
	  if [ $$rc -eq 5 ]; then echo "check: pytest found no tests" >&2; fi; exit $$rc

signoff:
	signoff run -j $(JOBS) $(CONFIG)

# Every configuration in signoff/ is run, whatever an earlier one gave.
test: netlist-fresh check layout
	@rc=0; for c in $(CONFIGS); do echo "---- signoff run $$c ----"; signoff run -j $(JOBS) $$c || rc=1; done; \
	  echo "---- signoff/pending ----"; cat signoff/pending; exit $$rc

# Magic runs in batch. A script that stops on an error writes no GDS, which the file check catches.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/ota.gds build/layout/tgate.gds build/layout/tgate_wide.gds build/layout/vcmi_switch.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl > build/layout/ota.log 2>&1 </dev/null
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tgate.tcl > build/layout/tgate.log 2>&1 </dev/null
	@for c in ota tgate tgate_wide vcmi_switch; do test -s build/layout/$$c.gds || { echo "no build/layout/$$c.gds: see build/layout/*.log" >&2; exit 1; }; done
	@set -e; for c in ota tgate tgate_wide vcmi_switch; do \
	  rm -f build/layout/$${c}_flat.spice build/layout/$$c.spice; \
	  CELL=$$c $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/$$c.extract.log 2>&1 </dev/null; \
	  test -s build/layout/$${c}_flat.spice || { echo "Magic extracted no build/layout/$${c}_flat.spice: see build/layout/$$c.extract.log" >&2; exit 1; }; \
	  python3 layout/merge_fingers.py $$c cells/$$c.spice build/layout/$${c}_flat.spice build/layout/$$c.spice; \
	done

layout-png: layout
	$(KLAYOUT) -zz -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png -r layout/png.py

cases:
	python3 model/cases.py

# signoff sim refuses a folder that holds an earlier run.
decim:
	@rm -rf build/decim
	signoff sim $(CONFIG) decim --out build/decim

flow:
	python3 benches/flow.py build/flow

flow-png: flow
	$(KLAYOUT) -zz -rd gds=build/flow/results/sky130hd/sinc3/base/6_final.gds -rd png=doc/sinc3_layout.png -rd routing=1 -r layout/png.py

clean:
	rm -rf build

# Crossings of the ranges (outside CI): each block's shortest bench at each crossing
crossings:
	signoff run crossings/crossings.toml

# Long transistor spectra (outside CI): -6 dBFS at 25 kHz, 2048 clocks, reltol 1e-4, at tt and ss_hot at once
spectrum:
	python3 benches/spectrum_main.py tt 2048 4 1e-4 & p1=$$!; python3 benches/spectrum_main.py ss_hot 2048 4 1e-4 & p2=$$!; \
	  rc=0; wait $$p1 || rc=1; wait $$p2 || rc=1; exit $$rc

# int1's step fitted per clock on a bounded random sequence (outside CI), at reltol 1e-4 and 1e-5
int1-fit:
	python3 benches/int1_fit.py 1e-4 200 && python3 benches/int1_fit.py 1e-5 200

# Records on the model (outside CI), its parameters from block runs at tt and ss_hot: SNDR against input level
# and the output spectrum on the extracted cells, and the model with its noise off against make spectrum's runs
model-level: layout
	python3 benches/model_records.py level

model-spectrum: layout
	python3 benches/model_records.py spectrum

model-versus:
	python3 benches/model_records.py versus

# The integrators' noise (outside CI): amp_noise at tt and ss_hot, then int1's seeded transient-noise run
noise:
	python3 benches/noise_main.py

# The low-power modulator at every corner (outside CI, which runs it at tt): two runs at once per corner,
# the corners in turn; each corner's figures in build/lp/CORNER/spec/values.csv
LP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
lp-corners: layout
	@mkdir -p build/lp-logs; rc=0; for c in $(LP_CORNERS); do rm -rf build/lp/$$c; \
	  signoff sim $(CONFIG) mod_dc_lp --corner $$c --out build/lp/$$c > build/lp-logs/$$c.log 2>&1 || rc=1; \
	  echo "---- $$c"; grep -E '^(err_pct|power_mw|wake_us|settle_ok) ' build/lp-logs/$$c.log || rc=1; done; exit $$rc
