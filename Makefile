# Axmis set-up, study and sign-off

# The build uses the setuptools of the venv, so only the imported packages come from the registry.

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
BIN := $(VENV)/bin
PIP := $(BIN)/python -m pip --no-cache-dir --disable-pip-version-check

.PHONY: study check install test models signoff pending clean

$(BIN)/axmis: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PIP) install --quiet --no-build-isolation -e ".[test]"
	touch $@

install: $(BIN)/axmis

study: install
	$(BIN)/axmis run

test: install
	$(BIN)/python -m pytest

models: install
	$(BIN)/axmis run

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
