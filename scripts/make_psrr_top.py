#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_psrr_top.py  writes the rejection bench's analog top
# ----------------------------------------------------------------------------

import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# StrongARM latch, its reset, the SR latch and the output driver
REGENERATION = {
    "xlpa", "xlpb", "xlna", "xlnb", "xrqa", "xrqb",
    "xbufap", "xbufan", "xbufbp", "xbufbn",
    "xsp1", "xsp2", "xsn1", "xsn2", "xrp1", "xrp2", "xrn1", "xrn2",
    "xoutp", "xoutn",
}

# Trim buffers and capacitor cells. With the clock low the reset holds da
# and db at ground, so the trim capacitors carry no signal to the ring.
TRIM = re.compile(r"x(trim\d|c\d[ab]\d|cf[ab]|ch[ad])")


def statements(text):
    """Join continuation lines and drop comments and blank lines."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("continuation line before any statement")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(" ".join(line.split()))
    return joined


def body(lines, name):
    """The statements between .subckt NAME and its .ends."""
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    end = [i for i, line in enumerate(lines) if re.match(rf"\.ends(\s+{name})?$", line, re.I)]
    if len(start) != 1 or not end or end[-1] < start[0]:
        raise ValueError(f"no single .subckt {name} in the source")
    close = min(i for i in end if i > start[0])
    return lines[start[0]], lines[start[0] + 1:close]


def input_stage(text):
    header, devices = body(statements(text), "comparator")
    names = [line.split()[0].lower() for line in devices]
    missing = REGENERATION - set(names)
    if missing:
        raise ValueError("comparator lacks " + ", ".join(sorted(missing)))
    if not any(TRIM.match(name) for name in names):
        raise ValueError("comparator lacks its trim network")
    kept = [line for line, name in zip(devices, names)
            if name not in REGENERATION and not TRIM.match(name)]
    header = re.sub(r"^\.subckt\s+comparator\b", ".subckt comparator_input", header)
    return [header] + kept + [".ends comparator_input"]


def top(text):
    header, lines = body(statements(text), "lizfa")
    renamed = []
    count = 0
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("xcomp") and words[-1] == "comparator":
            words[-1] = "comparator_input"
            count += 1
        renamed.append(" ".join(words))
    if count != 14:
        raise ValueError(f"expected 14 comparators in lizfa, found {count}")
    header = re.sub(r"^\.subckt\s+lizfa\b", ".subckt lizfa_input", header)
    return [header] + renamed + [".ends lizfa_input"]


def netlist(top_text, comparator_text):
    rule = "* " + "-" * 76
    lines = [
        rule,
        "* lizfa_input.inc  analog top with comparator input stages",
        rule,
        "* Written by scripts/make_psrr_top.py from cells/lizfa.spice and",
        "* cells/comparator.spice.",
        "",
    ]
    lines += input_stage(comparator_text) + [""] + top(top_text) + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the analog top with comparator input stages.")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", type=Path, default=ROOT / "cells/lizfa.spice")
    parser.add_argument("--comparator", type=Path, default=ROOT / "cells/comparator.spice")
    arguments = parser.parse_args()
    arguments.output.write_text(netlist(arguments.top.read_text(), arguments.comparator.read_text()))


if __name__ == "__main__":
    main()
