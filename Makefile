PYTHON = python3
GMID = build/gmid
TABLES = $(GMID)/nfet_01v8_lvt.csv $(GMID)/nfet_01v8.csv $(GMID)/pfet_01v8.csv
BENCHES = dc loop psrr loadstep startup iq noise kick

.PHONY: all gmid sizing typical margins crossings bias pytest signoff test layout plots datasheet

all: sizing typical

gmid: $(TABLES)

$(TABLES) &: nowcap/gmid.py
	$(PYTHON) -m nowcap.gmid sweep --out $(GMID)

sizing: $(TABLES)
	$(PYTHON) -m nowcap.sizing --tables $(GMID) --targets netlist/sizing.toml

# the core's GDS, which signoff/core.toml checks
layout:
	$(PYTHON) layout/ldo_core.py build/layout

# the regulator at the typical corner, one bench after the other
typical:
	@for bench in $(BENCHES); do \
		signoff sim signoff/ldo.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# Vds less Vdsat inside the core, on the schematic, at every corner and both loads
margins:
	@for corner in tt slow fast; do \
		signoff sim design/margins.toml margins --corner $$corner --samples 0 --at iload=0.0005,0.01 || exit 1; \
	done

# the specification's crossings, outside CI; the Crossings document in doc/ records the last run
CROSSINGS = ss_cold ff_hot_low ss_passives_low ff_passives_high
# A missed row makes signoff sim exit non-zero, so the loop logs it and goes on.
CROSSING_BENCHES = dc loop psrr kick loadstep startup iq noise bias_startup ea1_mirror
crossings:
	@mkdir -p build
	@for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim design/crossings.toml $$bench --corner $$corner --samples 0 \
				|| echo "crossings: $$bench at $$corner missed a row or did not run"; \
		done; \
	done 2>&1 | tee build/crossings.log

# ldo_bias alone on the schematic (enable, deglitch, ready, power-down) at the three corners and the crossings
bias:
	@for corner in tt slow fast $(CROSSINGS); do \
		signoff sim design/bias.toml bias_enable --corner $$corner --samples 0 \
			|| echo "bias: bias_enable at $$corner did not run"; \
	done

pytest: gmid
	$(PYTHON) -m pytest -q tests

# the drawn core first, then the regulator around its extraction
signoff: layout
	signoff run signoff/core.toml
	signoff run signoff/ldo.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

# datasheet figures and results table from the last make signoff, outside CI
plots:
	$(PYTHON) -m nowcap.plots --runs build/signoff/ldo/spec --out doc

datasheet:
	$(PYTHON) -m nowcap.datasheet --values build/signoff/ldo/spec/values.csv --config signoff/ldo.toml \
		--core-values build/signoff/core/spec/values.csv --core-config signoff/core.toml \
		--out doc/datasheet_table.rst
