# siksize

VENV ?= .venv
PYTHON = $(VENV)/bin/python
# Every variant in cfg/, or the one that VARIANT=NAME names
VARIANTS = $(if $(VARIANT),$(VARIANT),$(sort $(basename $(notdir $(wildcard cfg/*.toml)))))
BASE_PYTHON ?= python3.11
STAMP = $(VENV)/.siksize-installed

.PHONY: all venv lock build views signoff datasheet test noise-check check pending clean

# Run the steps of all and check in the order written, even under -j
.NOTPARALLEL:

all: build views signoff datasheet

# Create the venv and install the package
venv: $(STAMP)

$(STAMP): pyproject.toml
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -e '.[test]'
	touch $@

# Copy the locked files
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Draw each variant
build: venv
	@set -e; for variant in $(VARIANTS); do $(VENV)/bin/siksize draw $$variant; done

# Write the LEF and Verilog that sign-off judges
views: venv
	@set -e; for variant in $(VARIANTS); do $(VENV)/bin/siksize views $$variant --only lef,verilog; done

# Sign off each variant; every variant is run even when an earlier one fails
signoff: venv
	@status=0; for variant in $(VARIANTS); do $(VENV)/bin/siksize signoff $$variant || status=1; done; exit $$status

# Write the datasheet from the sign-off report, and copy the judged views into views/
datasheet: venv
	@set -e; for variant in $(VARIANTS); do $(VENV)/bin/siksize views $$variant; done

test: venv
	$(PYTHON) -m pytest -q tests/

# Compare the noise that ngspice realises with the committed branch noise include
noise-check: venv
	@set -e; for variant in $(VARIANTS); do $(VENV)/bin/siksize noise $$variant --check; done

check: venv build views test noise-check signoff datasheet

pending:
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending does not exist"; fi

clean:
	rm -rf build/
