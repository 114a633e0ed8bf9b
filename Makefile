SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: conversion test unit signoff pending review tank iip3 compression window rnoise plots

# main bench at typical
conversion:
	$(SIGNOFF) sim signoff/mixer.toml conversion --corner tt

# what CI runs
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# review runs, once at typical, outside CI
review: tank iip3 compression window rnoise

tank:
	$(SIGNOFF) sim signoff/mixer.toml tank --corner tt

iip3:
	$(SIGNOFF) sim signoff/mixer.toml twotone --corner tt

compression:
	$(SIGNOFF) sim signoff/mixer.toml compression --corner tt

window:
	$(SIGNOFF) sim signoff/mixer.toml conversion --corner tt

rnoise:
	$(SIGNOFF) sim signoff/mixer.toml rnoise --corner tt

plots:
	$(PYTHON) doc/plots.py
