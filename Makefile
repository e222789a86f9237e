CONFIG  := signoff/virga_bias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc trimdac trim drift line compliance iq startup interrupt loop model enable isolation supply_rejection
VENV    := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all typical test setup netlists

all: typical

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test,datasheet]'
	touch $@

setup: $(VENV)/.installed

# GENERATED NETLISTS
netlists:
	python3 design/gen_output_mirror.py

# BEHAVIOURAL MODEL
# signoff loads the compiled model into every simulation ([spice] osdi), so
# every target that simulates the macro builds it first.
OSDI := build/virga_bias.osdi

$(OSDI): model/virga_bias.va
	@mkdir -p build
	openvaf $< -o $@

# WHOLE MACRO AT TYPICAL
# Nominal runs without mismatch, so the trim rows of 30 samples stay out of the
# table and show only as the figures of their bench. One signoff sim call runs
# the benches in parallel.
TYPICAL := build/signoff/virga_bias.typical

typical: setup layout $(OSDI)
	@mkdir -p build
	@signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out $(TYPICAL) > build/typical.log 2>&1 \
	  || { cat build/typical.log; exit 1; }
	@grep -E '^[a-z]+ tt: ' build/typical.log
	@echo
	@cat $(TYPICAL)/spec/table.md

# TESTS AND SIGN-OFF
# pytest runs on two workers beside the signoff runs, because its longest cases
# are single ngspice runs that would leave the other cores idle. The drawn
# leaves' own configurations are short and run one after another beside the
# whole macro. Every log is printed once all have ended.
MACRO_CONFIGS  := $(CONFIG)
LEAF_CONFIGS   := $(filter-out $(MACRO_CONFIGS),$(CONFIGS))

test: setup layout $(OSDI)
	@mkdir -p build/test
	@python3 -m pytest -q -n 2 tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run $(CONFIG) > build/test/$(notdir $(CONFIG:.toml=.log)) 2>&1 & macro=$$!; \
	status=0; \
	for config in $(LEAF_CONFIGS); do \
	  signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$macro || status=1; \
	wait $$tests || status=1; \
	for config in $(LEAF_CONFIGS) $(MACRO_CONFIGS); do \
	  echo; echo "== signoff run $$config"; cat build/test/$$(basename $$config .toml).log || status=1; \
	done; \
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
MISMATCH_STARTUP_ROWS := startup_fast_mismatch,startup_slow_mismatch,startup_settled_low_mismatch,startup_settled_high_mismatch,startup_off_drop_mismatch,startup_kick_level_mismatch,interrupt_low_mismatch,interrupt_high_mismatch,interrupt_recovery_mismatch,interrupt_peak_mismatch

.PHONY: mismatch mismatch-trim mismatch-startup mismatch-summary

# Each half runs even when the other fails, and the summary runs last, so a
# failed sample is recorded rather than stopping the run.
mismatch: setup
	@status=0; \
	$(MAKE) --no-print-directory mismatch-trim || status=1; \
	$(MAKE) --no-print-directory mismatch-startup || status=1; \
	$(MAKE) --no-print-directory mismatch-summary || status=1; \
	exit $$status

mismatch-trim: setup layout $(OSDI)
	@mkdir -p $(MISMATCH)
	@signoff sim $(MISMATCH_CONFIG) trim --corner tt,ss,ff --samples $(TRIM_SAMPLES) --seed $(MISMATCH_SEED) \
	  -j $(MISMATCH_JOBS) --out $(MISMATCH)/trim > $(MISMATCH)/trim.log 2>&1; \
	status=$$?; cat $(MISMATCH)/trim.log; exit $$status

mismatch-startup: setup layout $(OSDI)
	@mkdir -p $(MISMATCH)
	@signoff sim $(MISMATCH_CONFIG) startup interrupt --corner ss,ff --samples $(STARTUP_SAMPLES) --seed $(MISMATCH_SEED) \
	  -j $(MISMATCH_JOBS) --out $(MISMATCH)/startup > $(MISMATCH)/startup.log 2>&1; \
	status=$$?; cat $(MISMATCH)/startup.log; exit $$status

mismatch-summary: setup
	@python3 benches/mismatch_summary.py \
	  --run $(MISMATCH)/trim $(TRIM_SAMPLES) $(MISMATCH_TRIM_ROWS) tt,ss,ff \
	  --run $(MISMATCH)/startup $(STARTUP_SAMPLES) $(MISMATCH_STARTUP_ROWS) ss,ff \
	  > $(MISMATCH)/summary.txt 2>&1; \
	status=$$?; echo; cat $(MISMATCH)/summary.txt; exit $$status

# MODEL SWEEPS
# Outside CI: the model bench fits a card at tt, ss and ff, then the compiled
# model runs every code over 0 to 70 C and 1.62 to 1.98 V with each card. The
# sweep exits 1 when a code misses a drift or line limit, after writing every
# table and build/model/sweeps/summary.txt.
MODEL_RUNS := build/model

.PHONY: model-sweeps

model-sweeps: setup layout $(OSDI)
	@mkdir -p $(MODEL_RUNS)
	@status=0; \
	signoff sim $(CONFIG) model --corner tt,ss,ff --samples 0 -j 2 --out $(MODEL_RUNS)/fit \
	  > $(MODEL_RUNS)/fit.log 2>&1 || status=1; \
	cat $(MODEL_RUNS)/fit.log; echo; \
	python3 -m virga_model sweep --fit $(MODEL_RUNS)/fit --corner tt,ss,ff --out $(MODEL_RUNS)/sweeps || status=1; \
	exit $$status

# LAYOUT
# Every leaf script in layout/ draws its cell into build/layout from nothing,
# then layout/virga_bias.tcl places the leaves as they were drawn and writes the
# top cell and its LEF. Magic exits with 0 even when a script stops on an
# error, so the target reads each log and looks for the GDS, which a script
# writes near its end, and for the top's LEF, written last.
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES     := $(patsubst layout/%.tcl,%,$(wildcard layout/vb_*.tcl))
TOP        := virga_bias

.PHONY: layout layout-png

layout:
	@rm -rf build/layout
	@mkdir -p build/layout
	@status=0; \
	for cell in $(LEAVES) $(TOP); do \
	  PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$cell.tcl \
	    < /dev/null > build/layout/$$cell.log 2>&1; \
	  if grep -q 'Error' build/layout/$$cell.log || [ ! -f build/layout/$$cell.gds ]; then \
	    cat build/layout/$$cell.log; echo "layout/$$cell.tcl failed"; status=1; fi; \
	done; \
	if [ $$status = 0 ] && [ ! -f build/layout/$(TOP).lef ]; then \
	  cat build/layout/$(TOP).log; echo "layout/$(TOP).tcl wrote no LEF"; status=1; fi; \
	exit $$status

# The seven leaves in rows, in the order of the list, the core alone and the
# whole macro.
PNG_LEAVES := vb_output_mirror vb_core vb_pmirror vb_startup vb_cascode_bias vb_trim_switch vb_enable

layout-png: layout
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/plot_layout.py build/layout/vb_core.gds doc/vb_core_layout.png
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/plot_layout.py $(PNG_LEAVES:%=build/layout/%.gds) doc/leaves_layout.png
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/plot_layout.py build/layout/$(TOP).gds doc/$(TOP)_layout.png

# CROSSINGS
# Outside CI: the shortest benches once at the crossings of the supply,
# temperature and passive ranges. Without --corner each row is judged at its
# own corners, so a typical-only row is judged at tt alone and every other row
# at tt, ss, ff and the six crossings. The exit status is 1 only on a missed
# row or a failed run. The log stays in build/crossings.log.
CROSSINGS_CONFIG  := signoff/crossings/virga_bias_crossings.toml
CROSSINGS_OUT     := build/signoff/virga_bias_crossings
CROSSINGS_BENCHES := dc line startup interrupt loop enable isolation
CROSSINGS_JOBS    ?= 3

.PHONY: crossings

crossings: setup layout $(OSDI)
	@mkdir -p build
	@status=0; \
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --samples 0 \
	  -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT) > build/crossings.log 2>&1 || status=$$?; \
	cat build/crossings.log; \
	if [ -f $(CROSSINGS_OUT)/spec/table.md ]; then echo; cat $(CROSSINGS_OUT)/spec/table.md; fi; \
	exit $$status

# TRIM LOT
# A simulated production lot through the trim procedure. Each part is the
# macro at tt, 27 C and 1.8 V with the drawn leaves extracted and a mismatch
# draw of its own (seeds 1000007001 to 1000007100). A failed part keeps its row
# and makes the exit status 1.
TRIM_LOT_SEED  := 7
TRIM_LOT_PARTS := 100
TRIM_LOT_JOBS  ?= 3

.PHONY: trim-lot

trim-lot: setup layout
	@mkdir -p build
	@signoff extract $(CONFIG) $$(python3 -c 'from virga_trim.lot import EXTRACTED_CELLS; print(*EXTRACTED_CELLS)') \
	  > build/trim_lot_extract.log 2>&1 \
	  || { cat build/trim_lot_extract.log; exit 1; }
	@python3 -m virga_trim lot --parts $(TRIM_LOT_PARTS) --seed $(TRIM_LOT_SEED) --jobs $(TRIM_LOT_JOBS) \
	  --report build/trim_lot.csv --workdir build/trim_lot > build/trim_lot.log 2>&1; \
	status=$$?; sed -n '/^parts /,$$p' build/trim_lot.log; exit $$status

# DATASHEET
# Every bench at the corners of its rows with signoff's default mismatch
# samples, as in signoff run, then the model sweeps and the trim lot, then the
# plots and the characteristics table. A missed row is printed and the plots
# are still made, but the script stops on any file that a failed bench did not
# write.
DATASHEET         := build/datasheet/signoff
DATASHEET_BENCHES := dc trimdac line compliance iq startup interrupt loop trim drift model enable isolation supply_rejection
DATASHEET_JOBS    ?= $(shell nproc)

.PHONY: datasheet

# A lot with a failed part still writes its report, and the histogram shows
# that part, so the datasheet goes on when the report is there.
build/trim_lot.csv:
	$(MAKE) --no-print-directory trim-lot || test -f $@

datasheet: setup layout $(OSDI) build/trim_lot.csv
	@rm -rf $(DATASHEET)
	@mkdir -p build/datasheet
	@signoff sim $(CONFIG) $(DATASHEET_BENCHES) -j $(DATASHEET_JOBS) --out $(DATASHEET) \
	  > build/datasheet/signoff.log 2>&1; \
	echo "signoff sim exit status $$?, log in build/datasheet/signoff.log"
	@$(MAKE) --no-print-directory model-sweeps
	python3 doc/datasheet_plots.py --signoff $(DATASHEET) --sweeps build/model/sweeps --lot build/trim_lot.csv
