# novagm build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gm_cell bias_core trim_dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists response check test signoff pending clean

all: response

# netlist one cell at a time, because xschem runs started together can exit early
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# filter response at the typical corner
response: netlists
	signoff sim signoff/novagm.toml response --corner tt

check: test signoff pending

test:
	PYTHONPATH=src $(PYTHON) -m pytest -v tests

signoff: netlists
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
