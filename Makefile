PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIGS := $(sort $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml)))))

.PHONY: all test views pytest check-layout pcell-lvs gmid sizing nodesets signoff pending commit-views review-cases clean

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
