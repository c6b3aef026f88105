PYTHON = python3
GMID = build/gmid
TABLES = $(GMID)/nfet_01v8_lvt.csv $(GMID)/nfet_01v8.csv $(GMID)/pfet_01v8.csv
BENCHES = dc loop psrr loadstep startup iq noise kick

.PHONY: all gmid sizing typical pytest signoff test

all: sizing typical

gmid: $(TABLES)

$(TABLES) &: nowcap/gmid.py
	$(PYTHON) -m nowcap.gmid sweep --out $(GMID)

sizing: $(TABLES)
	$(PYTHON) -m nowcap.sizing --tables $(GMID) --targets netlist/sizing.toml

# the regulator at the typical corner, one bench after the other
typical:
	@for bench in $(BENCHES); do \
		signoff sim signoff/ldo.toml $$bench --corner tt --samples 0 || exit 1; \
	done

pytest: gmid
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/ldo.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff
