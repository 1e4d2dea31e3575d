# novagm build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gm_cell bias_core trim_dac range_switch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout pex layout-png response records check test signoff pending clean plots datasheet schematic-png

all: response

# netlist one cell at a time, because xschem runs started together can exit early
netlists: $(NETLISTS)

# the symbol sets the .subckt pin order
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# gm_cell layout, drawn from an empty folder because Magic reads any old cell it finds
layout: build/layout/gm_cell.gds

build/layout/gm_cell.gds: layout/gm_cell.tcl layout/rhigh_layers.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gm_cell.tcl </dev/null >magic.log 2>&1; \
		status=$$?; grep -i "error" magic.log; test $$status -eq 0 && test -f gm_cell.gds
	$(PYTHON_EXE) layout/rhigh_layers.py build/layout/gm_cell.gds

# the project's own capacitance-only netlist of the drawn cell, which every row simulates:
# Magic's flat extraction with each rhigh body's capacitance on its resistor's ends
pex: build/pex/gm_cell.spice

build/pex/gm_cell.spice: build/layout/gm_cell.gds build/xschem/gm_cell.spice layout/extract.tcl layout/pex.py
	rm -rf build/pex && mkdir -p build/pex
	$(PYTHON_EXE) layout/pex.py flatten build/layout/gm_cell.gds build/pex/gm_cell.gds
	cd build/pex && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl </dev/null >extract.log 2>&1; \
		status=$$?; grep -i "error" extract.log; test $$status -eq 0 && test -f gm_cell.magic.spice
	$(PYTHON) layout/pex.py bodies build/pex/gm_cell.ext build/pex/gm_cell.magic.spice build/xschem/gm_cell.spice $@

# plot of the layout for the documentation
layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/gm_cell.gds doc/gm_cell_layout.png

# schematic plots for the datasheet: xschem writes each sheet's SVG headless,
# rsvg-convert (librsvg2-bin) makes the PNG, and ImageMagick trims the margin
# that xschem's fixed 10:7 page leaves round a wide sheet and cuts the palette
schematic-png:
	@mkdir -p build/schematic $(HOME)/.xschem
	@for tool in xschem rsvg-convert magick; do command -v $$tool >/dev/null || { echo "schematic-png needs $$tool"; exit 1; }; done
	@for cell in $(CELLS); do \
		echo "== schematic-png $$cell"; \
		rm -f build/schematic/$$cell.svg; \
		xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
			--command "xschem zoom_full; xschem print svg build/schematic/$$cell.svg 3000 2100" xschem/$$cell.sch || exit 1; \
		test -s build/schematic/$$cell.svg || { echo "xschem wrote no SVG of $$cell"; exit 1; }; \
		rsvg-convert -b white build/schematic/$$cell.svg -o build/schematic/$$cell.png || exit 1; \
		magick build/schematic/$$cell.png -trim +repage -bordercolor white -border 24 -colors 32 -strip doc/$${cell}_schematic.png || exit 1; \
	done

# curves for the datasheet, each from its own signoff sim run under build/plots (needs matplotlib)
plots: netlists layout pex
	PYTHONPATH=src $(PYTHON) scripts/plots.py --runs build/plots --doc doc

# datasheet from the schematic and extracted sign-off runs, stamped with the commit they ran at;
# the trim section reads the drift bench's log at tt from the extracted run's folder
RUN_COMMIT ?=
SCHEMATIC_STAMP ?= signoff run signoff/novagm.toml -D view=schematic -D gm_layout= -D gm_extracted=, commit $(RUN_COMMIT)
EXTRACTED_STAMP ?= signoff run signoff/novagm.toml, commit $(RUN_COMMIT)
datasheet:
	@test -n "$(RUN_COMMIT)" || { echo "name the commit of the sign-off runs: make datasheet RUN_COMMIT=..."; exit 1; }
	PYTHONPATH=src $(PYTHON) -m novagm.datasheet --config signoff/novagm.toml --out doc/datasheet.rst \
		--schematic build/signoff/novagm-schematic/spec/values.csv "$(SCHEMATIC_STAMP)" \
		--extracted build/signoff/novagm-extracted/spec/values.csv "$(EXTRACTED_STAMP)"

# filter response at the typical corner
response: netlists
	signoff sim signoff/novagm.toml response --corner tt

# records on the model, from block simulations of the extracted cell and the
# two-cell mismatch samples of the last full sign-off run (make signoff)
VALUES ?= build/signoff/novagm-extracted/spec/values.csv
VALUES_RUN ?= the last make signoff
RECORD_RUN = signoff sim signoff/novagm.toml

records: netlists layout pex
	rm -rf build/records
	$(RECORD_RUN) model_cells --samples 0 --out build/records/corners
	$(RECORD_RUN) model_cells --corner tt --at temp=-20,0,27,50,85 --out build/records/temps
	$(RECORD_RUN) model --corner tt --out build/records/model
	commit=$$(git rev-parse --short HEAD); \
	PYTHONPATH=src $(PYTHON) -m novagm.records --command "make records at commit $$commit" \
		--source "$(RECORD_RUN) model_cells --samples 0, gm_cell extracted" \
		--source "Gm sigma from gm_pair_mismatch of $(VALUES_RUN), gm_cell extracted" \
		trim --values $(VALUES) --out doc/records/trim_parts.csv \
		$(foreach corner,tt ss_cold ff_hot ss_hot ff_cold,--cells $(corner)=build/records/corners/spec/model_cells/$(corner)) && \
	PYTHONPATH=src $(PYTHON) -m novagm.records --command "make records at commit $$commit" \
		--source "$(RECORD_RUN) model_cells --corner tt --at temp=-20,0,27,50,85, gm_cell extracted" \
		drift --out doc/records/fc_temperature.csv \
		$(foreach temp,-20 0 27 50 85,--cells=$(temp)=build/records/temps/spec/model_cells/tt_temp_$(temp).0) && \
	PYTHONPATH=src $(PYTHON) -m novagm.records --command "make records at commit $$commit" \
		--source "$(RECORD_RUN) model --corner tt, gm_cell extracted" \
		noise --noise build/records/model/spec/model/tt/model_noise.csv --out doc/records/noise_density.csv

check: test signoff pending

test:
	PYTHONPATH=src $(PYTHON) -m pytest -v tests

signoff: netlists layout pex
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
