PYTHON = python3
GMID = build/gmid
TABLES = $(GMID)/nfet_01v8_lvt.csv $(GMID)/nfet_01v8.csv $(GMID)/pfet_01v8.csv
BENCHES = dc loop psrr loadstep startup iq noise kick ea1_mirror noload enable shutdown loadsweep share bias_startup model network mux trim release trim_logic trim_flow offset trim_search

.PHONY: all install trim gmid blocks sizing typical margins crossings bias pytest signoff test layout plots datasheet loadmargins loadprints record trimsearch pictures

all: install trim sizing typical

# the Python packages that pyproject names, gdstk among them
install:
	$(PYTHON) -m pip install --quiet ".[test]"

# the trim decoder routed by the kit's flow, exported at transistor level and checked in ngspice
TRIM = build/trim/ldo_trim.spice
TRIM_SOURCES = rtl/ldo_trim.sv flow/ldo_trim.sh flow/ldo_trim/config.mk flow/ldo_trim/ldo_trim.sdc nowcap/trimexport.py
PINS = build/trim/pins.tcl build/trim/area.mk

trim: $(TRIM)

# The decoder's sel pins follow the multiplexer's; the files are rewritten only when they change.
$(PINS) &: blocks nowcap/trimpins.py
	$(PYTHON) -m nowcap.trimpins --divider build/layout/ldo_divider.gds --out build/trim

# A netlist that fails the decode check is removed, so the benches never include it.
$(TRIM): $(TRIM_SOURCES) $(PINS) benches/trim_decoder.sp
	flow/ldo_trim.sh
	ngspice -b benches/trim_decoder.sp > build/trim/trim_decoder.log 2>&1 || true
	@grep "^code" build/trim/trim_decoder.log || true
	@grep -q "^trim_decoder: every code selects its own tap alone" build/trim/trim_decoder.log \
		|| { cat build/trim/trim_decoder.log; rm -f $@; exit 1; }

gmid: $(TABLES)

$(TABLES) &: nowcap/gmid.py
	$(PYTHON) -m nowcap.gmid sweep --out $(GMID)

sizing: $(TABLES)
	$(PYTHON) -m nowcap.sizing --tables $(GMID) --targets netlist/sizing.toml

# every drawn block's GDS, each from its own script, then the top cell around them and the decoder
BLOCKS = ldo_core ldo_pass ldo_divider ldo_bias
blocks:
	@mkdir -p build/layout
	@for cell in $(BLOCKS); do $(PYTHON) layout/$$cell.py build/layout || exit 1; done

layout: blocks trim
	$(PYTHON) layout/ldo.py build/layout

# every bench of the regulator at the typical corner, then the rows that missed there
# A missed row makes signoff sim exit non-zero, so the loop goes on and the log is read at the
# end; a bench that printed an error fails the target.
typical: layout
	@mkdir -p build
	@rm -f build/typical.log
	@for bench in $(BENCHES); do \
		signoff sim signoff/ldo.toml $$bench --corner tt --samples 0 2>&1 | tee -a build/typical.log; \
	done
	@echo "rows missed at the typical corner (signoff/pending lists those still open):"
	@grep "^row .*missed" build/typical.log || echo "none"
	@! grep -E "^[a-z_0-9]+ tt[^:]*: .*(Error|error|did not|no such)" build/typical.log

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
		signoff sim design/bias.toml bias_enable --corner $$corner --samples 0 || exit 1; \
	done

pytest: gmid
	$(PYTHON) -m pytest -q tests

# each drawn block and the whole IP, then every row of the regulator on the blocks' extractions
signoff: layout
	signoff run signoff/core.toml
	signoff run signoff/pass.toml
	signoff run signoff/divider.toml
	signoff run signoff/bias.toml
	signoff run signoff/top.toml
	signoff run signoff/ldo.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# what CI runs: install, build from source, the tests and every sign-off, each bench run once
test: install trim sizing pytest signoff

# datasheet figures and results table from the last make signoff, outside CI
plots:
	$(PYTHON) -m nowcap.plots --runs build/signoff/ldo/spec --out doc

# gate and v1 over the load, and the tail share against the load, at every corner, outside CI
# Neither bench has a row, so a non-zero exit is a run that failed.
loadprints: layout
	@mkdir -p build
	@rm -f build/loadprints.log
	@for corner in tt slow fast; do \
		signoff sim signoff/ldo.toml loadsweep --corner $$corner --samples 0 >> build/loadprints.log 2>&1 \
			|| { cat build/loadprints.log; exit 1; }; \
		grep "^point" build/signoff/ldo.sim.loadsweep/spec/loadsweep/$$corner/run.log >> build/loadprints.log; \
		signoff sim signoff/ldo.toml share --corner $$corner --samples 0 >> build/loadprints.log 2>&1 \
			|| { cat build/loadprints.log; exit 1; }; \
	done
	@cat build/loadprints.log

# phase and gain margin from no load to 10 mA at each corner, extracted core, outside CI
MARGIN_LOADS = 0,2e-05,5e-05,0.0001,0.0002,0.0005,0.001,0.002,0.005,0.01
loadmargins: layout
	@mkdir -p build/loadmargins
	@for corner in tt slow fast; do \
		signoff sim signoff/ldo.toml loop --corner $$corner --samples 0 --at iload=$(MARGIN_LOADS) >/dev/null 2>&1; \
		cp build/signoff/ldo.sim.loop/spec/values.csv build/loadmargins/$$corner.csv || exit 1; \
	done
	$(PYTHON) -m nowcap.plots --runs build/loadmargins --out doc --run "make loadmargins" margins

# pictures of the whole IP and of each drawn block, outside CI
PICTURES = ldo ldo_core ldo_pass ldo_divider ldo_bias
pictures: layout
	@for cell in $(PICTURES); do $(PYTHON) layout/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

datasheet:
	$(PYTHON) -m nowcap.datasheet --values build/signoff/ldo/spec/values.csv --config signoff/ldo.toml \
		--core-values build/signoff/core/spec/values.csv --core-config signoff/core.toml \
		--out doc/datasheet_table.rst
	$(PYTHON) -m nowcap.modeltable --runs build/signoff/ldo/spec --out doc/datasheet_model.rst

# the trim record over 10,000 parts from the offset bench's model, outside CI, into doc/trim_record.rst,
# beside the transistor search's runs that make trimsearch leaves
# A missed spread row makes signoff sim exit non-zero, so the runs go on and the record reads
# every run it needs; a run that printed nothing fails the record.
RECORD = build/record
record: layout
	@mkdir -p $(RECORD)
	signoff sim signoff/ldo.toml offset --corner tt --samples 30 -j 2 --out $(RECORD)/samples \
		|| echo "record: a spread row missed or a sample did not run"
	signoff sim signoff/ldo.toml offset --corner tt --samples 0 -j 2 --out $(RECORD)/points \
		--at vdd=1.62,1.8,1.98 --at iload=0.0005,0.005,0.01 --at temp=-40,27,125
	$(PYTHON) -m nowcap.record --samples $(RECORD)/samples --points $(RECORD)/points --search build/trimsearch \
		--out doc/trim_record.rst

# The production trim on the sign-off's 30 samples at tt, with the reference 2% off either way, and
# at the slow and fast corners, outside CI, into doc/trim_search.rst. A missed row makes signoff
# sim exit non-zero, so every case runs and the page lists the runs that gave no figures.
TRIMSEARCH_JOBS = 2
TRIMSEARCH = signoff sim signoff/ldo.toml trim_search --samples 30 -j $(TRIMSEARCH_JOBS)
trimsearch: layout
	@mkdir -p build/trimsearch
	-$(TRIMSEARCH) --corner tt --out build/trimsearch/tt
	-$(TRIMSEARCH) --corner tt --at vref=0.784 --out build/trimsearch/ref_low
	-$(TRIMSEARCH) --corner tt --at vref=0.816 --out build/trimsearch/ref_high
	-$(TRIMSEARCH) --corner slow --out build/trimsearch/slow
	-$(TRIMSEARCH) --corner fast --out build/trimsearch/fast
	$(PYTHON) -m nowcap.trimreport --runs build/trimsearch --out doc/trim_search.rst
