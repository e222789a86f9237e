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
# table and show only as the figures of their bench. One signoff sim call runs
# the benches in parallel.
TYPICAL := build/signoff/virga_bias.typical

typical: setup layout
	@mkdir -p build
	@signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out $(TYPICAL) > build/typical.log 2>&1 \
	  || { cat build/typical.log; exit 1; }
	@grep -E '^[a-z]+ tt: ' build/typical.log
	@echo
	@cat $(TYPICAL)/spec/table.md

# TESTS AND SIGN-OFF
# pytest runs on two workers beside the signoff runs, because its longest cases
# are single ngspice runs that would leave the other cores idle. Its log is
# printed once both have ended.
test: setup layout
	@mkdir -p build
	@python3 -m pytest -q -n 2 tests > build/pytest.log 2>&1 & tests=$$!; \
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	wait $$tests || status=1; \
	echo; echo "== pytest"; cat build/pytest.log; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# MISMATCH BEYOND CI
# CI draws signoff's default seeds (samples 1 to 30). This run takes another
# fixed draw, so its samples are held out from the ones that CI sees.
MISMATCH             := build/mismatch
MISMATCH_CONFIG      := signoff/mismatch/virga_bias_mismatch.toml
MISMATCH_SEED        := 5
MISMATCH_JOBS        ?= $(shell nproc)
TRIM_SAMPLES         ?= 200
STARTUP_SAMPLES      ?= 30
MISMATCH_TRIM_ROWS   := trim_a,trim_b
MISMATCH_STARTUP_ROWS := startup_fast_mismatch,startup_slow_mismatch,startup_settled_low_mismatch,startup_settled_high_mismatch,startup_branch_mismatch

.PHONY: mismatch mismatch-trim mismatch-startup mismatch-summary

# Each half runs even when the other fails, and the summary runs last, so a
# failed sample is recorded rather than stopping the run.
mismatch: setup
	@status=0; \
	$(MAKE) --no-print-directory mismatch-trim || status=1; \
	$(MAKE) --no-print-directory mismatch-startup || status=1; \
	$(MAKE) --no-print-directory mismatch-summary || status=1; \
	exit $$status

mismatch-trim: setup layout
	@mkdir -p $(MISMATCH)
	@signoff sim $(MISMATCH_CONFIG) trim --corner tt,ss,ff --samples $(TRIM_SAMPLES) --seed $(MISMATCH_SEED) \
	  -j $(MISMATCH_JOBS) --out $(MISMATCH)/trim > $(MISMATCH)/trim.log 2>&1; \
	status=$$?; cat $(MISMATCH)/trim.log; exit $$status

mismatch-startup: setup layout
	@mkdir -p $(MISMATCH)
	@signoff sim $(MISMATCH_CONFIG) startup --corner ss,ff --samples $(STARTUP_SAMPLES) --seed $(MISMATCH_SEED) \
	  -j $(MISMATCH_JOBS) --out $(MISMATCH)/startup > $(MISMATCH)/startup.log 2>&1; \
	status=$$?; cat $(MISMATCH)/startup.log; exit $$status

mismatch-summary: setup
	@python3 benches/mismatch_summary.py \
	  --run $(MISMATCH)/trim $(TRIM_SAMPLES) $(MISMATCH_TRIM_ROWS) tt,ss,ff \
	  --run $(MISMATCH)/startup $(STARTUP_SAMPLES) $(MISMATCH_STARTUP_ROWS) ss,ff \
	  > $(MISMATCH)/summary.txt 2>&1; \
	status=$$?; echo; cat $(MISMATCH)/summary.txt; exit $$status

# CORE LAYOUT
# Magic exits with 0 even when the script stops on an error, so the target
# reads its log and looks for the GDS, which the script writes last.
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout:
	@mkdir -p build
	@PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/vb_core.tcl \
	  < /dev/null > build/layout.log 2>&1; \
	if grep -q 'Error' build/layout.log || [ ! -f build/layout/vb_core.gds ]; then \
	  cat build/layout.log; echo "layout/vb_core.tcl failed"; exit 1; fi

layout-png: layout
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/plot_layout.py build/layout/vb_core.gds doc/vb_core_layout.png

# CROSSINGS
# Outside CI: the shortest benches once at the crossings of the supply,
# temperature and passive ranges. The log stays in build/crossings.log.
CROSSINGS_CONFIG := signoff/crossings/virga_bias_crossings.toml
CROSSINGS_OUT    := build/signoff/virga_bias_crossings
CROSSINGS        := ss_high_vdd,ff_low_vdd,tt_0c,tt_70c,ff_rc_high,ss_rc_low
CROSSINGS_JOBS   ?= 3

.PHONY: crossings

# --corner puts every row at these corners, so the typical-only rows
# output_a_typical and output_b_typical show as missed and the exit status is 1.
crossings: setup layout
	@mkdir -p build
	@status=0; \
	signoff sim $(CROSSINGS_CONFIG) dc line startup loop --corner $(CROSSINGS) --samples 0 \
	  -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT) > build/crossings.log 2>&1 || status=$$?; \
	cat build/crossings.log; \
	if [ -f $(CROSSINGS_OUT)/spec/table.md ]; then echo; cat $(CROSSINGS_OUT)/spec/table.md; fi; \
	exit $$status
