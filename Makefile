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

# The default study and one study file for each further kit
STUDIES := axmis.toml axmis_sg13g2.toml

study: install
	@for study in $(STUDIES); do $(AXMIS) --study $$study run || exit 1; done

test: install
	$(BIN)/python -m pytest

# The stages rewrite their misses in signoff/pending and each corner's decks under decks/generated, so a
# fresh build that changes or adds any of them fails until it is committed.
GENERATED := signoff/pending decks/generated

# Every signoff configuration: the default corner's and one for each further corner or kit
CONFIGS := signoff/axmis.toml $(filter-out signoff/axmis.toml %.limits.toml,$(wildcard signoff/axmis*.toml))

models: install
	rm -rf build/devices build/mismatch build/maps build/cells build/cellmc build/tables build/surrogate
	@for study in $(STUDIES); do start=$$(date +%s); $(AXMIS) --study $$study run || exit 1; \
	    echo "models: $$study took $$(( $$(date +%s) - start )) s"; done
	@git diff --quiet -- $(GENERATED) && [ -z "$$(git ls-files --others --exclude-standard -- $(GENERATED))" ] || \
	    { git status --short -- $(GENERATED); git diff -- $(GENERATED); \
	      echo "models: the fresh build changed $(GENERATED), commit them"; exit 1; }

# Each configuration runs whole. Its verdict is the last line that it prints ("SIGNOFF PASS axmis: ..."),
# and any other verdict fails make after every configuration has run. Each configuration's time goes to
# build/signoff.times, because a line after the verdict would take its place as the last line.
signoff: install
	@mkdir -p build; rm -f build/signoff.times; failed=""; for config in $(CONFIGS); do \
	    echo "signoff: $$config"; start=$$(date +%s); \
	    PATH="$(CURDIR)/$(BIN):$$PATH" signoff run $$config 2>&1 | tee build/signoff.out; \
	    echo "signoff: $$config took $$(( $$(date +%s) - start )) s" >> build/signoff.times; \
	    verdict=$$(grep -v '^[[:space:]]*$$' build/signoff.out | tail -n 1); \
	    case "$$verdict" in "SIGNOFF PASS"|"SIGNOFF PASS "*) ;; *) failed="$$failed $$config";; esac; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff: no SIGNOFF PASS from$$failed"; exit 1; fi

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
	@for limits in signoff/*.limits.toml; do $(BIN)/python -m axmis.pending signoff/pending $$limits || exit 1; done

check: install
	$(MAKE) test
	$(MAKE) models
	$(MAKE) pending
	@if [ -n "$$CI_START" ]; then echo "check: $$(( $$(date +%s) - CI_START )) s before signoff on $$(nproc) cores"; fi
	$(MAKE) signoff

clean:
	rm -rf build
