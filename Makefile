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
# Nominal runs without mismatch, so the trim rows of 30 samples stay out of the
# table and show only as the figures of their bench.
typical: setup
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical.$$bench.log 2>&1 \
	    || { cat build/typical.$$bench.log; exit 1; }; \
	  head -n 1 build/typical.$$bench.log; \
	done
	@echo
	@head -n 2 build/signoff/virga_bias.sim.dc/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/virga_bias.sim.$$bench/spec/table.md; done

# TESTS AND SIGN-OFF
test: setup
	python3 -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	exit $$status
