# shamod: netlists, simulation, tests and sign-off.
#   make netlist   write cells/*.spice from cells/*.sch with xschem (committed, generated files)
#   make sim       the main job: the modulator at tt on DC inputs of +0.4 V and -0.4 V, two concurrent runs
#   make check     the tests of the benches' measurement scripts (pytest)
#   make test      fresh netlists for the rebuilt check, the tests, then signoff run, then the pending list
#   make signoff   signoff run alone
PDKX   ?= $(PDK_ROOT)/sky130A/libs.tech/xschem
XSCHEM ?= xschem
CELLS  := ota tgate tgate_wide comparator clkgen dacsel bias
SCH    := $(CELLS:%=cells/%.sch)
CONFIG := signoff/shamod.toml

.PHONY: netlist netlist-fresh sim check test signoff crossings clean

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
	signoff run $(CONFIG)

test: netlist-fresh check
	signoff run $(CONFIG); rc=$$?; echo "---- signoff/pending ----"; cat signoff/pending; exit $$rc

clean:
	rm -rf build

# Crossings of the ranges (outside CI): each block's shortest bench at each crossing
crossings:
	signoff run crossings/crossings.toml
