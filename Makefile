# siksize

VENV ?= .venv
PYTHON = $(VENV)/bin/python
VARIANT ?= encoder-5v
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

# Draw the variant
build: venv
	$(VENV)/bin/siksize draw $(VARIANT)

# Write the LEF and Verilog that sign-off judges
views: venv
	$(VENV)/bin/siksize views $(VARIANT) --only lef,verilog

# Sign off the variant
signoff: venv
	$(VENV)/bin/siksize signoff $(VARIANT)

# Write the datasheet from the sign-off report, and copy the judged views into views/
datasheet: venv
	$(VENV)/bin/siksize views $(VARIANT)

test: venv
	$(PYTHON) -m pytest -q tests/

# Compare the noise that ngspice realises with the committed branch noise include
noise-check: venv
	$(VENV)/bin/siksize noise $(VARIANT) --check

check: venv build views test noise-check signoff datasheet

pending:
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending does not exist"; fi

clean:
	rm -rf build/
