# Axmis set-up, study and sign-off

# Only the packages that the project imports come from the registry. The package itself runs from
# the checkout with python -m axmis, so no build backend is fetched.

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
AXMIS := $(BIN)/python -m axmis
PIP := $(BIN)/python -m pip --no-cache-dir --disable-pip-version-check
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

# keep signoff's verdict the last line of make check
MAKEFLAGS += --no-print-directory

.PHONY: study check install test models signoff pending clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PIP) install --quiet $$($(BIN)/python -c "import tomllib; project = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(project['dependencies'] + project['optional-dependencies']['test']))")
	touch $@

install: $(VENV)/installed

study: install
	$(AXMIS) run

test: install
	$(BIN)/python -m pytest

# The mismatch stage rewrites its misses in signoff/pending and the checked steps in decks/device_mc.sp,
# so a fresh build that changes either fails until the change is committed.
models: install
	rm -rf build/devices build/mismatch build/cells
	$(AXMIS) run
	@git diff --quiet -- signoff/pending decks/device_mc.sp || { git diff -- signoff/pending decks/device_mc.sp; \
	    echo "models: the fresh build changed signoff/pending or decks/device_mc.sp, commit them"; exit 1; }

signoff: install
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/axmis.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
	@$(BIN)/python -m axmis.pending signoff/pending signoff/axmis.limits.toml

check: install
	$(MAKE) test
	$(MAKE) models
	$(MAKE) pending
	@if [ -n "$$CI_START" ]; then echo "check: $$(( $$(date +%s) - CI_START )) s before signoff on $$(nproc) cores"; fi
	$(MAKE) signoff

clean:
	rm -rf build
