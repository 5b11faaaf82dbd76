# Renlet flow

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/transconductor.toml signoff/follower.toml signoff/bias.toml signoff/bandpass.toml

# Recorded attempts that are not the product, run by hand because they are slow
ATTEMPTS := signoff/servo.toml

.PHONY: all env test views check-layout sizing signoff attempts clean

all: env views check-layout signoff

env: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

test: env
	$(PY) -m pytest -v

views: env
	rm -rf build/primitives build/transconductor build/follower build/bias build/bandpass
	$(PY) -m renlet.primitives.gallery build/primitives
	$(PY) -m renlet.blocks.gallery build
	$(PY) -m renlet.blocks.nodeset build/bandpass/emg_bandpass.spice build/bandpass/emg_bandpass.nodeset

check-layout: env
	$(PY) -m renlet.checks build/primitives/layout_checks.json

sizing: env
	$(PY) -m renlet.sizing

signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

attempts: views
	@status=0; \
	for config in $(ATTEMPTS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
