PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIGS := $(sort $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml)))))
CROSSINGS := slow_cold fast_hot ss_bcs ff_wcs
CROSSING_BENCHES := loop loop_leak charge charge_leak startup noise supply
CROSSING_CORES ?= 4
MC_FULL_SAMPLES := 500
MC_FULL_CORES ?= 4
# signoff sim exits 1 whenever a row misses, and cf_drawn always does at ss, so mc-full stops only on a higher status.
MC_FULL_SIM = signoff sim signoff/csa-sg13g2.toml loop charge --samples $(MC_FULL_SAMPLES) --at vdd=1.08 \
  -j $(MC_FULL_CORES)

.PHONY: all test views pytest check-layout pcell-lvs gmid sizing mc-full crossings nodesets signoff pending commit-views review-cases clean

all: signoff pending

test: pytest check-layout pcell-lvs signoff pending

$(BIN)/wheelwright: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

views: $(BIN)/wheelwright
	$(BIN)/wheelwright build

pytest: views
	$(BIN)/python -m pytest -q

check-layout: views
	$(BIN)/python -m wheelwright_cells.checks build/sg13g2

# Each device size of the committed SG13G2 schematics against its SG13_dev PCell, one folder per run.
pcell-lvs: views
	/usr/bin/time -f "pcell-lvs: %e s wall, %U s user, %S s system" \
	  $(BIN)/python -m wheelwright_cells.pcell_lvs cells/sg13g2 build/pcell-lvs

# gm/ID tables of both low-voltage devices at every corner and crossing, outside CI.
gmid: $(BIN)/wheelwright
	/usr/bin/time -f "gmid: %e s wall, %U s user, %S s system" \
	  $(BIN)/python -m wheelwright_cells.design.gmid build/gmid

# Operating point of every CSA device at every corner and crossing, outside CI; writes doc/csa_sizing.rst.
sizing: views
	$(BIN)/python -m wheelwright_cells.design.sizing cells/sg13g2/csa.spice build/sizing --report doc/csa_sizing.rst

# Yield and worst sample of every low-voltage row over 500 mismatch samples at tt and ss, outside CI.
mc-full: views
	@commit=$$(git rev-parse --short HEAD); \
	mkdir -p build/mc-full; \
	rm -f build/mc-full/report.txt build/mc-full/report.rst; \
	for corner in tt ss; do \
	  echo "$(MC_FULL_SIM) --corner $$corner --out build/mc-full/$$corner"; \
	  /usr/bin/time -f "mc-full $$corner: %e s wall, %U s user, %S s system" \
	    $(MC_FULL_SIM) --corner $$corner --out build/mc-full/$$corner; \
	  status=$$?; \
	  if [ $$status -gt 1 ]; then echo "mc-full: signoff sim exited with $$status at $$corner"; exit 1; fi; \
	done; \
	$(BIN)/python -m wheelwright_cells.design.mc_full build/mc-full/tt build/mc-full/ss \
	  --limits signoff/csa-sg13g2.limits.toml --samples $(MC_FULL_SAMPLES) --commit $$commit \
	  --command "$(MC_FULL_SIM) --corner CORNER --out build/mc-full/CORNER" --rst build/mc-full/report.rst \
	  > build/mc-full/report.txt; \
	status=$$?; \
	cat build/mc-full/report.txt; \
	exit $$status

# Every CSA bench at the four crossings of signoff/crossings/csa-sg13g2.toml, on the extracted block, outside CI.
# signoff sim exits 1 on any missed row, and cf_drawn, a row at tt, misses at every crossing by the kit's cap
# corner, so only a higher status stops the run; the rows missed are listed at the end.
crossings: views
	@mkdir -p build/crossings; \
	for corner in $(CROSSINGS); do \
	  /usr/bin/time -f "crossings $$corner: %e s wall, %U s user, %S s system" \
	    signoff sim signoff/crossings/csa-sg13g2.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    -j $(CROSSING_CORES) --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  status=$$?; \
	  tail -1 build/crossings/$$corner.log; \
	  if [ $$status -gt 1 ]; then echo "crossings: signoff sim exited with $$status at $$corner"; exit 1; fi; \
	done; \
	grep -h -E "^row .*(missed|not measured)" $(foreach corner,$(CROSSINGS),build/crossings/$(corner).log) || true

# First guesses of every CSA bench's operating point, from the schematic at tt, for the nets that the extracted
# block names; run after a change of the block, outside CI.
nodesets: views
	signoff extract signoff/csa-sg13g2.toml csa
	$(BIN)/python -m wheelwright_cells.benches.nodesets cells/sg13g2/csa.spice build/extracted/csa.spice \
	  benches/sg13g2/csa_nodesets.spice

# Each configuration runs once; wall and CPU time go to the log for the budget table.
signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
	  /usr/bin/time -f "$$config: %e s wall, %U s user, %S s system" \
	    signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Copy the views just built over the committed ones, after a change to a generator.
commit-views: views
	cp build/sg13g2/spice/*.spice cells/sg13g2/
	cp build/sg13g2/lef/*.lef lef/sg13g2/

clean:
	rm -rf build

# Review decks, outside CI; their figures are quoted in doc/design_review.rst and doc/csa.rst.
review-cases:
	bash benches/review/run.sh
