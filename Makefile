# ----------------------------------------------------------------------------
# Makefile  LIZFA build and test targets
# ----------------------------------------------------------------------------

IVERILOG ?= iverilog
PYTHON   ?= python3

LOGIC_SOURCES = rtl/lizfa_logic.sv rtl/lizfa_cosim.sv
LOGIC_IMAGE   = build/logic/lizfa_cosim.vvp

.PHONY: all logic layout layout_png python stimulus prearray psrr_top adc ramp sensitivity test clean

all: logic layout

# ============================================================================
# Logic image for ngspice d_cosim
# ============================================================================

logic: $(LOGIC_IMAGE)

$(LOGIC_IMAGE): $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s lizfa_cosim -o $@ $(LOGIC_SOURCES)

# ============================================================================
# Drawn folder core
# ============================================================================
# Magic exits 0 on a Tcl error and waits at its prompt, so its input is
# closed and the GDS itself is the test of a good run.

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS = build/layout/core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/core.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > $(@D)/core.log 2>&1
	test -s $@ || { tail -n 20 $(@D)/core.log; exit 1; }

layout_png: $(CORE_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(CORE_GDS) doc/core_layout.png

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

adc: logic layout python
	signoff sim signoff/lizfa.toml adc --corner tt

# ============================================================================
# Generated netlists
# ============================================================================

prearray:
	$(PYTHON) scripts/make_prearray.py cells/prearray.spice

psrr_top:
	$(PYTHON) scripts/make_psrr_top.py benches/include/lizfa_input.inc

# ============================================================================
# Front-end sensitivity, one device perturbed at a time
# ============================================================================

sensitivity: python
	$(PYTHON) scripts/sensitivity.py --corner tt,slow --out build/sensitivity

# ============================================================================
# 2 LSB/ns ramp through the coarse thresholds at slow
# ============================================================================
# A record for the datasheet, outside CI.

ramp: logic layout python
	signoff sim benches/adc_ramp.toml adc_ramp --corner slow

clean:
	rm -rf build/logic build/layout
