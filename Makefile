# siksize

VENV ?= .venv
PYTHON = $(VENV)/bin/python
VARIANT ?= encoder-5v
BASE_PYTHON ?= python3.11
STAMP = $(VENV)/.siksize-installed

.PHONY: all venv lock build signoff test check pending clean

# Run the steps of all and check in the order written, even under -j
.NOTPARALLEL:

all: build signoff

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

# Sign off the variant
signoff: venv
	$(VENV)/bin/siksize signoff $(VARIANT)

test: venv
	$(PYTHON) -m pytest -q tests/

check: venv build test signoff

pending:
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending does not exist"; fi

clean:
	rm -rf build/
