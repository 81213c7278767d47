# AUTERN: build, simulate and test.
#   make netlists    xschem schematics (cells/*.sch) -> build/netlist/*.spice
#   make sim         the whole amplifier at typical (pa bench, schematic), its results printed
#   make test        the project's tests (sizing, measurement) and netlists
#   make sizing      regenerate model/sizing_report.md from the Class-E equations and a switch run
#   make sweep-trim  all 16 trim codes on transistors at typical -> docs/trim-sweep.md
#   make plots       docs/pa_tt.png: drain and gate at typical (pa bench, schematic)
#   make signoff     the whole sign-off run (what CI runs)

CELLS   := buf18 ls25 drv_pre drv_out sw bank
NETDIR  := build/netlist
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))
PYTHON  ?= python3

.PHONY: all netlists sim test sizing sweep-trim plots signoff clean

all: netlists

netlists: $(NETLISTS)

$(NETDIR)/%.spice: cells/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/$(NETDIR) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

sim: netlists
	signoff sim signoff/autern.toml pa --corner tt

test: netlists
	$(PYTHON) -m pytest -q tests

sizing:
	$(PYTHON) model/sizing.py --report model/sizing_report.md

sweep-trim: netlists
	signoff sim signoff/autern.toml trim --corner tt -D trim_args="--all --table $(CURDIR)/docs/trim-sweep.md"

plots: netlists
	signoff sim signoff/autern.toml pa --corner tt --out build/plots
	$(PYTHON) model/plot_pa.py build/plots/spec/pa/tt docs/pa_tt.png \
	    --label "AUTERN at tt (0.8 V drain, 27 C), schematic, pa bench: last 3 cycles"

signoff: netlists
	signoff run signoff/autern.toml

clean:
	rm -rf build
