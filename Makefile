# ----------------------------------------------------------------------------
# Makefile  LIZFA build and test targets
# ----------------------------------------------------------------------------

IVERILOG ?= iverilog
PYTHON   ?= python3

LOGIC_SOURCES = rtl/lizfa_logic.sv rtl/lizfa_cosim.sv
LOGIC_IMAGE   = build/logic/lizfa_cosim.vvp

.PHONY: all logic python stimulus adc test clean

all: logic

# ============================================================================
# Logic image for ngspice d_cosim
# ============================================================================

logic: $(LOGIC_IMAGE)

$(LOGIC_IMAGE): $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s lizfa_cosim -o $@ $(LOGIC_SOURCES)

# ============================================================================
# Python packages for the scripts and tests
# ============================================================================

python:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ============================================================================
# Tests
# ============================================================================

test: logic python
	$(PYTHON) -m pytest -q tests

# ============================================================================
# Converter at typical
# ============================================================================

stimulus:
	$(PYTHON) scripts/make_adc_stimulus.py benches/include/adc_stimulus.inc

adc: logic python
	signoff sim signoff/lizfa.toml adc --corner tt

clean:
	rm -rf build/logic
