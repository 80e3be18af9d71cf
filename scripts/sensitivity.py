#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sensitivity.py  crossing gaps against one perturbed device
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import crossings  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
GAPS = 63

# ============================================================================
# Corners and kit
# ============================================================================
# The same models, supplies and temperatures as the sign-off corners. Mismatch
# stays off, so every run differs from the baseline by its perturbation alone.

CORNERS = {
    "tt":   {"fet": "tt", "rescap": "typical", "res": "nom",  "temp": 27,  "vdd": 1.80},
    "slow": {"fet": "ss", "rescap": "high",    "res": "high", "temp": 0,   "vdd": 1.71},
    "fast": {"fet": "ff", "rescap": "low",     "res": "low",  "temp": 100, "vdd": 1.89},
}

STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
           "set ngbehavior=hsa"]

# threshold mismatch in mV um, from combined/continuous/models_global.spice;
# the nfet_01v8 geometry factor (about 1.05 at these sizes) is left out
VTH_COEFFICIENT = {
    "sky130_fd_pr__nfet_01v8": 3.356,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456,
    "sky130_fd_pr__pfet_01v8": 5.856,
}
# res_high_po body mismatch in percent um
RES_COEFFICIENT = 2.06

CELLS = ["refladder", "precell", "fold1", "preamp", "amp", "tdp", "follower", "interp",
         "comparator", "bias", "clkbuf", "decap", "core", "prearray", "lizfa"]

# ============================================================================
# Perturbations
# ============================================================================
# Each row names a budget line, a device by its instance path below lizfa, how
# it is moved (vth in V at the gate, res as a fraction of length) and how many
# like devices the converter holds. "cm" rows move one block's common mode
# only, and their sigma is the budgeted 1 mV of common mode.

PLAN = [
    ("prearray pairs", "xarray.xcell12.xip", "vth", 2e-3, 96),
    ("prearray pairs", "xarray.xcell12.xrn", "vth", 2e-3, 96),
    ("fold1 pairs", "xfold2.xp2", "vth", 2e-3, 48),
    ("fold1 loads", "xfold2.xloadp", "res", 0.01, 8),
    ("fold1 tails", "xfold2.xtail2", "vth", 2e-3, 24),
    ("fold1 tail resistors", "xfold2.xdeg2", "res", 0.01, 24),
    ("fold1 centring units", "xfold2.xtailc", "vth", 2e-3, 4),
    ("fold1 PMOS sources", "xfold2.xsrcp", "vth", 2e-3, 8),
    ("fold1 PMOS resistors", "xfold2.xdegp", "res", 0.01, 8),
    ("fold common mode", "xfold2.xsrcp xfold2.xsrcn", "cm", 2e-3, 4),
    ("TDP pairs", "xcore.xtdpa.xap", "vth", 2e-3, 8),
    ("post-TDP amplifier", "xcore.xampa.xinp", "vth", 2e-3, 4),
]


class InputError(Exception):
    pass


# ============================================================================
# Netlist
# ============================================================================

def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_library(texts):
    """Subcircuit name to its logical lines, .subckt to .ends."""
    library = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1]
                library[current] = [line]
            elif current is not None:
                library[current].append(line)
                if words and words[0].lower() == ".ends":
                    current = None
    return library


def instance_model(words):
    """Index of the model or subcircuit name in an instance line."""
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index]:
            return index
    raise InputError(f"instance {words[0]} has no model")


def find_instance(body, name):
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0].lower() == name.lower():
            return index, words
    raise InputError(f"no instance {name}")


def perturb_device(words, kind, amount, tag):
    """The device line moved, and any line that the move adds."""
    model = words[instance_model(words)]
    if kind in ("vth", "cm"):
        if model not in VTH_COEFFICIENT:
            raise InputError(f"{words[0]} is not a MOSFET")
        gate = words[2]
        moved = list(words)
        moved[2] = f"{gate}_{tag}"
        return [" ".join(moved), f"vsens_{tag} {gate}_{tag} {gate} {amount:.6g}"]
    if kind == "res":
        if "res_high_po" not in model:
            raise InputError(f"{words[0]} is not a res_high_po")
        moved = [re.sub(r"^l=([0-9.eE+-]+)$", lambda m: f"l={float(m.group(1)) * (1 + amount):.6g}", word)
                 for word in words]
        if moved == words:
            raise InputError(f"{words[0]} has no length")
        return [" ".join(moved)]
    raise InputError(f"unknown perturbation {kind}")


def perturb(library, top, paths, kind, amount):
    """A copy of the library with the devices on paths moved.

    Every subcircuit on a path is copied under its own name, so the other
    instances of the same cell keep their nominal devices.
    """
    library = {name: list(body) for name, body in library.items()}
    for number, path in enumerate(paths.split()):
        chain = path.split(".")
        owner = top
        owners = []
        for instance in chain[:-1]:
            index, words = find_instance(library[owner], instance)
            owners.append((owner, index, words))
            owner = words[instance_model(words)]
        tag = f"s{number}"
        copy = f"{owner}_{tag}"
        body = list(library[owner])
        index, words = find_instance(body, chain[-1])
        body[index:index + 1] = perturb_device(words, kind, amount, tag)
        body[0] = body[0].replace(f".subckt {owner}", f".subckt {copy}", 1)
        library[copy] = body
        for parent, index, words in reversed(owners):
            moved = list(words)
            moved[instance_model(words)] = copy
            if parent == top:
                library[top][index] = " ".join(moved)
                break
            copy_parent = f"{parent}_{tag}"
            body = list(library[parent])
            body[index] = " ".join(moved)
            body[0] = body[0].replace(f".subckt {parent}", f".subckt {copy_parent}", 1)
            library[copy_parent] = body
            copy = copy_parent
    return library


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def evaluate(text, scope):
    """A number, or a brace expression over the parameters in scope."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return float(eval(text, {"__builtins__": {}}, scope))
    except Exception:
        raise InputError(f"cannot evaluate {text}") from None


def device_sigma(library, top, path, kind):
    """One-sigma mismatch of a device, in the unit of its perturbation.

    Parameters in w and l take the defaults of their subcircuit and the values
    that its instance passes.
    """
    chain = path.split(".")
    owner = top
    passed = {}
    for instance in chain[:-1]:
        _, words = find_instance(library[owner], instance)
        passed = parameters(words)
        owner = words[instance_model(words)]
    scope = {}
    for name, value in {**parameters(library[owner][0].split()), **passed}.items():
        scope[name] = evaluate(value, scope)
    _, words = find_instance(library[owner], chain[-1])
    values = parameters(words)
    if "w" not in values or "l" not in values:
        raise InputError(f"{path} has no w and l")
    area = evaluate(values["w"], scope) * evaluate(values["l"], scope)
    if kind == "res":
        return RES_COEFFICIENT / 100 / math.sqrt(area)
    return VTH_COEFFICIENT[words[instance_model(words)]] * 1e-3 / math.sqrt(area)


# ============================================================================
# Decks
# ============================================================================

def header(corner):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    spec = CORNERS[corner]
    rescap = f"res_{spec['rescap']}__cap_{spec['rescap']}"
    files = [f"continuous/parameters_fet_{spec['fet']}.spice",
             f"continuous/parameters_res_{spec['res']}.spice",
             f"continuous/parameters_cap_{spec['res']}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{spec['fet']}.spice", f"corners/{spec['fet']}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f"* sensitivity run at {corner}"]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".temp {spec['temp']}", f".param vdd={spec['vdd']}", f".param vddd={spec['vdd']}"]
    return "\n".join(lines)


def bench_body():
    """core_dc.sp without its includes, writing the fold common modes too."""
    text = (ROOT / "benches" / "core_dc.sp").read_text()
    lines = text.splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    extra = [f"let cm{k} = (v(xdut.fb{k}p) + v(xdut.fb{k}n)) / 2" for k in range(4)]
    extra.append("wrdata fold_cm.txt cm0 cm1 cm2 cm3")
    out = []
    for line in body:
        if line.startswith("wrdata core_dc.txt"):
            out += extra
        out.append(line)
    return lines[0], "\n".join(out)


def write_deck(folder, corner, library):
    title, body = bench_body()
    netlist = "\n".join("\n".join(lines) for lines in library.values())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"{title}\n{header(corner)}\n{netlist}\n{body}\n")
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")


def simulate(folder):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return done.returncode


# ============================================================================
# Figures
# ============================================================================

def positions(path):
    names = [f"fine{n}" for n in range(crossings.FINE)]
    table = crossings.read_table(path, names)
    found, missing, _ = crossings.fine_crossings(table)
    if missing:
        raise InputError(f"{path} misses {missing} crossings")
    return np.array(found)


def fold_cm(path):
    table = crossings.read_table(path, [f"cm{k}" for k in range(4)])
    return np.array([np.mean(table[f"cm{k}"]) for k in range(4)])


def gap_change(base, moved):
    """Change of every gap between two sets of crossing positions."""
    base, moved = np.sort(base), np.sort(moved)
    if base.shape != moved.shape:
        raise InputError(f"{moved.size} crossings against {base.size} in the baseline")
    return np.diff(moved) - np.diff(base)


def implied_sigma(changes, count, scale):
    """Gap sigma over the range from every like device, each moved by its own sigma.

    changes are the gap changes that one device moved by one perturbation
    gives, scale is the device sigma over the perturbation and count the number
    of like devices. The sum of squares over the gaps stands for the sum over
    the devices at one gap.
    """
    changes = np.asarray(changes, float)
    if changes.size == 0 or count < 1 or not math.isfinite(scale):
        raise InputError("no gap change to scale")
    return abs(scale) * math.sqrt(count * float(np.sum(changes ** 2)) / changes.size)


# ============================================================================
# Driver
# ============================================================================

def load_library():
    texts = []
    for cell in CELLS:
        path = ROOT / "cells" / f"{cell}.spice"
        texts.append(path.read_text())
    return read_library(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gap sensitivity of the fine path to single devices.")
    parser.add_argument("--corner", default="tt,slow")
    parser.add_argument("--out", default=str(ROOT / "build" / "sensitivity"))
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    corners = args.corner.split(",")
    if any(corner not in CORNERS for corner in corners):
        parser.error(f"corners are {', '.join(CORNERS)}")
    out = pathlib.Path(args.out)
    library = load_library()

    runs = {}
    for corner in corners:
        runs[(corner, "baseline")] = (out / corner / "baseline", library)
        for number, (line, path, kind, amount, count) in enumerate(PLAN):
            runs[(corner, number)] = (out / corner / f"case{number}",
                                      perturb(library, "lizfa", path, kind, amount))
    for folder, netlist in runs.values():
        write_deck(folder, key_corner(folder), netlist)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        codes = dict(zip(runs, pool.map(simulate, [folder for folder, _ in runs.values()])))

    failed = False
    rows = []
    for corner in corners:
        base_folder = runs[(corner, "baseline")][0]
        try:
            base = positions(base_folder / "core_dc.txt")
            base_cm = fold_cm(base_folder / "fold_cm.txt")
        except (InputError, crossings.InputError) as error:
            print(f"sensitivity.py: {corner} baseline: {error}", file=sys.stderr)
            return 1
        for number, (line, path, kind, amount, count) in enumerate(PLAN):
            folder = runs[(corner, number)][0]
            try:
                if codes[(corner, number)]:
                    raise InputError(f"ngspice failed, see {folder / 'run.log'}")
                changes = gap_change(base, positions(folder / "core_dc.txt"))
                if kind == "cm":
                    shift = fold_cm(folder / "fold_cm.txt") - base_cm
                    moved = path.split(".")[0]
                    block = int(moved[-1])
                    if abs(shift[block]) == 0:
                        raise InputError("the common mode did not move")
                    scale = 1e-3 / abs(shift[block])
                    label = f"{1e3 * shift[block]:+.2f} mV"
                else:
                    scale = device_sigma(library, "lizfa", path, kind) / amount
                    label = f"{amount * 1e3:g} mV" if kind == "vth" else f"{amount * 100:g} %"
                worst = crossings.worst(changes)
                sigma = implied_sigma(changes, count, scale)
                rows.append((line, path, kind, label, corner, worst, sigma))
            except (InputError, crossings.InputError) as error:
                print(f"sensitivity.py: {corner} {path}: {error}", file=sys.stderr)
                failed = True

    print(f"{'line':<22} {'device':<28} {'move':<10} {'corner':<6} {'worst gap':>10} {'sigma':>8}")
    for line, path, kind, label, corner, worst, sigma in rows:
        print(f"{line:<22} {path:<28} {label:<10} {corner:<6} {worst:>+10.4f} {sigma:>8.4f}")
    return 1 if failed else 0


def key_corner(folder):
    return folder.parent.name


if __name__ == "__main__":
    sys.exit(main())
