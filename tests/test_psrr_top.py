# ----------------------------------------------------------------------------
# test_psrr_top.py  tests of the rejection bench's top generator
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import make_psrr_top  # noqa: E402


def generated():
    return make_psrr_top.netlist((ROOT / "cells/lizfa.spice").read_text(),
                                 (ROOT / "cells/comparator.spice").read_text())


def subckt(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    return lines[start:lines.index(f".ends {name}")]


# ============================================================================
# Committed file
# ============================================================================

def test_committed_file_is_current():
    assert (ROOT / "benches/include/lizfa_input.inc").read_text() == generated()


# ============================================================================
# Input stage
# ============================================================================

def test_input_stage_keeps_pair_switches_and_reset():
    names = {line.split()[0] for line in subckt(generated(), "comparator_input")[1:]}
    for kept in ("xina", "xinb", "xtail", "xsw", "xsera", "xserbp", "xrda", "xrdb", "xccm", "xcalp1", "xclkn"):
        assert kept in names
    assert not names & make_psrr_top.REGENERATION


def test_input_stage_drops_trim_network():
    names = {line.split()[0] for line in subckt(generated(), "comparator_input")[1:]}
    for dropped in ("xtrim0p1", "xtrim4n2", "xc0a1t1", "xc4b4w", "xcfbw", "xchat1", "xchdw"):
        assert dropped not in names
    assert not any(make_psrr_top.TRIM.match(name) for name in names)


def test_input_stage_keeps_comparator_ports():
    original = make_psrr_top.statements((ROOT / "cells/comparator.spice").read_text())[0]
    header = subckt(generated(), "comparator_input")[0]
    assert header.split()[2:] == original.split()[2:]


def test_top_uses_input_stage_everywhere():
    top = subckt(generated(), "lizfa_input")
    comparators = [line for line in top if line.startswith("xcomp")]
    assert len(comparators) == 14
    assert all(line.split()[-1] == "comparator_input" for line in comparators)
    assert not any(line.split()[-1] == "comparator" for line in top)


def test_top_keeps_every_other_statement():
    original = make_psrr_top.body(make_psrr_top.statements((ROOT / "cells/lizfa.spice").read_text()), "lizfa")[1]
    top = subckt(generated(), "lizfa_input")[1:]
    assert len(top) == len(original)
    changed = [new for old, new in zip(original, top) if old != new]
    assert len(changed) == 14


# ============================================================================
# Bad sources
# ============================================================================

def test_comparator_without_trim_fails():
    lines = (ROOT / "cells/comparator.spice").read_text().splitlines()
    text = "\n".join(line for line in lines if not make_psrr_top.TRIM.match(line.split()[0].lower() if line.split() else ""))
    with pytest.raises(ValueError):
        make_psrr_top.input_stage(text)


def test_comparator_without_latch_fails():
    text = (ROOT / "cells/comparator.spice").read_text().replace("xlpa ", "xlpx ")
    with pytest.raises(ValueError):
        make_psrr_top.input_stage(text)


def test_top_with_missing_comparator_fails():
    text = (ROOT / "cells/lizfa.spice").read_text().replace("comp13 nbias vdda vssa comparator",
                                                            "comp13 nbias vdda vssa precell")
    with pytest.raises(ValueError):
        make_psrr_top.top(text)


def test_missing_subckt_fails():
    with pytest.raises(ValueError):
        make_psrr_top.top("* empty\n")
