SPEC ?= specs/cdc.toml
SIGNOFF ?= signoff
PYTHON ?= python3

VENV = .venv
BIN = $(VENV)/bin
TOOL = $(BIN)/mobile-bridge
INSTALLED = $(VENV)/installed
PLOT_INSTALLED = $(VENV)/plot-installed

.PHONY: all views size test signoff review characterise crossings noise linearity check clean distclean FORCE

REVIEW = build/review
NGSPICE = PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b

all: views

# SET-UP
# The install is editable, so a change under mobile_bridge/ takes effect at once and only a newer
# pyproject.toml calls for a new install. The stamp is ours alone, so a venv that another command
# filled is installed over once.
$(INSTALLED): pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11) and "mobile-bridge needs Python 3.11 or newer")'
	test -x $(BIN)/python || $(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install -q -e ".[test]"
	touch $@

# matplotlib is only for the datasheet's plots, so only make linearity installs it
$(PLOT_INSTALLED): $(INSTALLED)
	$(BIN)/python -m pip install -q -e ".[test,plot]"
	touch $@

views: $(INSTALLED)
	$(TOOL) build $(SPEC)

size: $(INSTALLED)
	$(TOOL) size $(SPEC)

test: views
	$(BIN)/python -m pytest -q

signoff: views
	$(SIGNOFF) run signoff/cdc.toml

# Review decks run outside CI; each log holds its measured lines
review: views
	mkdir -p $(REVIEW)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(REVIEW)/
	echo "set num_threads=1" >> $(REVIEW)/.spiceinit
	cp benches/review/*.sp build/views/comparator.spice $(REVIEW)/
	cd $(REVIEW) && $(NGSPICE) cr_bank_lift.sp > cr_bank_lift.log
	for corner in tt slow_hot fast_cold; do \
		cp benches/review/corners/$$corner.spice $(REVIEW)/corner.spice && \
		(cd $(REVIEW) && $(NGSPICE) resolve.sp > resolve_$$corner.log) || exit 1; \
	done
	cd $(REVIEW) && grep -H -E "^(cr_bank_lift|resolve_s|takeover_s|dp_peak_v|dp_at_3ns_v|decision_charge_c|integration_current_a)" *.log | uniq

# Offset, resolve and DAC settling at every crossing of the ranges, outside CI; each run is a target
# of its own, so make -j runs them side by side. The table goes into doc/datasheet.md, naming the
# commit. About 12 minutes on two cores (make -j2 crossings on 98d2a84).
CROSSINGS = ss_wcs_cold ss_wcs_hot ss_bcs_cold ss_bcs_hot sf_wcs_cold sf_wcs_hot sf_bcs_cold sf_bcs_hot \
	fs_wcs_cold fs_wcs_hot fs_bcs_cold fs_bcs_hot ff_wcs_cold ff_wcs_hot
CROSSING_RUNS = $(foreach bench,offset settling,$(foreach corner,$(CROSSINGS),build/crossings/$(bench)_$(corner).txt))

crossings: $(CROSSING_RUNS)
	$(BIN)/python -m mobile_bridge.measure.crossings --run "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"

build/crossings/%.txt: views FORCE
	mkdir -p build/crossings
	$(SIGNOFF) sim signoff/crossings.toml $(firstword $(subst _, ,$*)) --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) \
		--out build/crossings/$* > $@ || { rm -f $@; exit 1; }

FORCE:

# Full form of the noise bench, 2016 decisions at each corner, outside CI; each corner is a target
# of its own for make -j. About 37 minutes a corner (make -j3 noise on d7eaee5).
NOISE_CORNERS = tt slow_hot fast_cold

noise: $(foreach corner,$(NOISE_CORNERS),build/noise/$(corner).txt)
	grep -H -E "^noise|^row" $^

build/noise/%.txt: views FORCE
	mkdir -p build/noise
	$(SIGNOFF) sim signoff/noise.toml noise --corner $* --out build/noise/$* > $@ || { rm -f $@; exit 1; }

# Linearity of the 30 mismatch samples at tt, outside CI, and the datasheet's plots of the worst
# sample of each figure, which name the commit. About 2 minutes on two cores.
linearity: views $(PLOT_INSTALLED)
	rm -rf build/linearity
	$(SIGNOFF) sim signoff/cdc.toml linearity --corner tt --samples 30 -j 2 --out build/linearity > build/linearity.txt
	$(BIN)/python -m mobile_bridge.measure.linearity_plot build/linearity/spec/linearity doc \
		--run "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"

# Sizing constants against the decks in benches/characterise, about 6 minutes
characterise: $(INSTALLED)
	$(BIN)/python -m mobile_bridge.check.characterise run

# Octet against eight units by Magic extraction of the DAC, which rewrites mobile_bridge/sizing/octet.toml,
# then the noise equation against the noise bench on the schematic, two runs at once, about 7 minutes
check: $(INSTALLED)
	$(TOOL) check $(SPEC) --scratch build/check

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV) *.egg-info
