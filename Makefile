# grove_bias

BASE_PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
CONFIG := signoff/grove_bias.toml
BENCHES := model accuracy trim hot_low_rtc cold_high_rtc wake ramp_slow step mismatch ramp_fast loop iout iq ipd
JOBS ?= 4
CROSSINGS := benches/crossings/crossings.toml
CROSSING_CORNERS := ss_cold ff_hot_4v5 ss_hot_4v5 ff_cold_5v5 ss_res_low ff_res_high ff_res_high_cold ff_hot
CROSSING_BENCHES := iout iq ipd loop wake ramp_fast ramp_slow trim \
	iout_rtc iq_rtc loop_rtc wake_rtc ramp_fast_rtc ramp_slow_rtc
PLOTS_VENV := build/venv-plots
PLOT_RUN ?= build/signoff/grove_bias
DUTY_FITS ?=

# every python3 that a bench or script starts is the project's own
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv typical test check layout plot plots duty crossings combined clean

all: typical

# numpy, scipy and pytest in the project's own environment, as CI installs them
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# every bench once at the typical corner without samples, longest first, its figures and the open rows;
# signoff sim exits 1 on a missed row too, so a failure is a bench without a value or another exit
typical: venv layout
	@mkdir -p build/typical
	@start=$$(date +%s); \
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/typical/run \
		> build/typical/typical.log 2>&1; status=$$?; \
	grep -v "^Not a sign-off" build/typical/typical.log; \
	echo "typical: $$(( $$(date +%s) - start )) s, runs in build/typical/run"; \
	echo "Rows still open (signoff/pending):"; \
	grep -v '^#' signoff/pending; \
	if grep -q "not measured" build/typical/typical.log; then \
		echo "typical: a bench gave no value" >&2; exit 1; fi; \
	if [ $$status -gt 1 ] || { [ $$status -eq 1 ] && ! grep -q "^row .*, missed" build/typical/typical.log; }; then \
		echo "typical: signoff sim failed (exit $$status)" >&2; exit 1; fi

test: venv layout
	$(PYTHON) -m pytest -q tests

# the drawn core, from the schematic's sizes; needs the klayout module and Magic
layout:
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "make layout: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE" >&2; exit 1; }
	@command -v magic >/dev/null 2>&1 || { echo "make layout: magic is missing" >&2; exit 1; }
	$(PYTHON_EXE) layout/gb_core.py

# the layout picture in doc/
plot: layout
	$(PYTHON_EXE) layout/plot.py

# the tests and the whole sign-off, as CI runs them
check: test layout
	@echo "Rows still open (signoff/pending):"
	@grep -v '^#' signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# each block's short benches at the crossings of the corners, plain and restored-TC view;
# outside CI, two simulations at a time, every corner run even after a failure
crossings: venv layout
	@mkdir -p build/crossings
	@start=$$(date +%s); failed=""; \
	for corner in $(CROSSING_CORNERS); do \
		echo "crossings: $$corner"; \
		signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || failed="$$failed $$corner"; \
		grep -v "^Not a sign-off" build/crossings/$$corner.log; \
	done; \
	echo "crossings: $$(( ($$(date +%s) - start) / 60 )) minutes, logs in build/crossings"; \
	if [ -n "$$failed" ]; then echo "crossings: a row missed or a run failed at$$failed"; exit 1; fi

# the accuracy bench in the combined card's view at the three corners, outside CI; gates nothing
combined: venv layout
	@mkdir -p build/combined
	@failed=""; for corner in tt ss_cold ff_hot; do \
		signoff sim benches/combined.toml accuracy_combined --corner $$corner --samples 0 -j 1 \
			--out build/combined/$$corner > build/combined/$$corner.log 2>&1 || failed="$$failed $$corner"; \
		grep -v "^Not a sign-off" build/combined/$$corner.log; \
		grep -qi "not measured" build/combined/$$corner.log && failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "combined: no value at$$failed" >&2; exit 1; fi

# datasheet plots from a sign-off run (PLOT_RUN), with matplotlib in a venv of its own
$(PLOTS_VENV)/installed: pyproject.toml | venv
	$(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet $$($(PYTHON) -c "import tomllib; \
		print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['optional-dependencies']['plots']))")
	touch $@

plots: venv $(PLOTS_VENV)/installed
	$(PLOTS_VENV)/bin/python doc/plots.py $(PLOT_RUN)

# PD duty cycling on the model at each corner, outside CI; DUTY_FITS points at model bench runs
# with {corner} in the path, else the model bench is run first
duty: venv layout
	$(PYTHON) scripts/duty.py $(if $(DUTY_FITS),--fits '$(DUTY_FITS)')

clean:
	rm -rf build
