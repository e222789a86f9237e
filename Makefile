CONFIG  := signoff/virga_bias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc trimdac trim drift line compliance iq startup loop
VENV    := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all typical test setup netlists

all: typical

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# GENERATED NETLISTS
netlists:
	python3 design/gen_output_mirror.py

# WHOLE MACRO AT TYPICAL
typical: setup
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# TESTS AND SIGN-OFF
test: setup
	python3 -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	exit $$status
