#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_prearray.py  writes cells/prearray.spice
# ----------------------------------------------------------------------------

import argparse

CELLS = 24
TAPS = 24

# averaging resistor, about 8.75 kohm (half a cell load)
AVERAGE = "sky130_fd_pr__res_high_po w=1.41 l=36"


def outputs(name):
    return f"{name}p", f"{name}n"


def netlist():
    lines = [
        "* " + "-" * 76,
        "* prearray.spice  averaged preamplifier array, 24 cells",
        "* " + "-" * 76,
        "* Written by scripts/make_prearray.py.",
        "",
        ".subckt prearray vinp vinn",
        "+ " + " ".join(f"r{j}" for j in range(13)),
        "+ " + " ".join(f"r{j}" for j in range(13, TAPS + 1)),
    ]
    for start in range(0, CELLS, 6):
        lines.append("+ " + " ".join(f"a{j}p a{j}n" for j in range(start, start + 6)))
    lines += ["+ nbias vdda vssa", ""]

    lines += ["* " + "=" * 76, "* Cells", "* " + "=" * 76,
              "* Cell j takes taps j and 24 - j and crosses at x = 4j - 16."]
    for j in range(CELLS):
        outp, outn = outputs(f"a{j}")
        lines.append(f"xcell{j:<3d} vinp vinn r{j} r{TAPS - j} {outp} {outn} nbias vdda vssa precell")
    lines.append("")

    lines += ["* " + "=" * 76, "* End cells", "* " + "=" * 76,
              "* Each end of the averaging chain gets one more cell on the end taps,",
              "* skewed by doubled devices (nUT ln 2 a pair) to cross about 4 LSB beyond",
              "* the last real cell, so the end cells see a neighbour on either side.",
              f"xendlo   vinp vinn r0 r{TAPS} elop elon nbias vdda vssa precell wip=26 wrn=26",
              f"xendhi   vinp vinn r{TAPS} r0 ehip ehin nbias vdda vssa precell wrp=26 win=26",
              ""]

    lines += ["* " + "=" * 76, "* Averaging resistors", "* " + "=" * 76]
    chain = ["elo"] + [f"a{j}" for j in range(CELLS)] + ["ehi"]
    for left, right in zip(chain, chain[1:]):
        for side in "pn":
            name = f"xavg{side}_{left}"
            lines.append(f"{name:<14} {left + side:<6} {right + side:<6} vssa {AVERAGE}")
    lines += ["", ".ends prearray", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the averaged preamplifier array netlist.")
    parser.add_argument("output")
    args = parser.parse_args()
    with open(args.output, "w") as handle:
        handle.write(netlist())


if __name__ == "__main__":
    main()
