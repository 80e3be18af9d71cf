# ----------------------------------------------------------------------------
# test_logic.py  Icarus and ngspice tests of the LIZFA logic
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
LOGIC = ROOT / "rtl" / "lizfa_logic.sv"
WRAPPER = ROOT / "rtl" / "lizfa_cosim.sv"
IMAGE = ROOT / "build" / "logic" / "lizfa_cosim.vvp"

sys.path.insert(0, str(CASES))
import vectors  # noqa: E402

LATENCY = 4
CAL_CLOCKS = 44


# ============================================================================
# Running and reading the testbenches
# ============================================================================

def compile_bench(folder, bench, *sources):
    image = folder / (Path(bench).stem + ".vvp")
    files = [str(LOGIC), *map(str, sources), str(CASES / bench)]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *files],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError(f"iverilog failed on {bench}:\n{result.stderr}")
    return image


def run_image(image, *arguments):
    if not Path(image).is_file():
        raise FileNotFoundError(f"no compiled image {image}")
    result = subprocess.run(["vvp", "-n", str(image), *arguments],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed on {image}:\n{result.stdout}{result.stderr}")
    return result.stdout


def read_log(text, pattern, fields):
    """Every line must match pattern, and the last one must be the end line."""
    lines = text.strip().splitlines()
    if not lines or not re.fullmatch(r"end \d+|end", lines[-1]):
        raise ValueError("log does not close with its end line")
    rows = []
    for line in lines[:-1]:
        match = re.fullmatch(pattern, line)
        if not match:
            raise ValueError(f"unreadable log line: {line!r}")
        rows.append({name: kind(match[name]) for name, kind in fields.items()})
    if not rows:
        raise ValueError("log has no rows")
    return rows


def read_codes(text):
    rows = read_log(text, r"edge (?P<edge>\d+) code (?P<code>\d+)", {"edge": int, "code": int})
    codes = {}
    for row in rows:
        codes[row["edge"]] = row["code"]
    expected_edges = list(range(max(codes) + 1))
    if sorted(codes) != expected_edges or len(rows) != len(codes):
        raise ValueError("code log skips or repeats an edge")
    return codes


def read_vectors(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"{path}:{number}: expected four fields")
        rows.append((float(words[0]), int(words[1], 16), int(words[2]), int(words[3])))
    if not rows:
        raise ValueError(f"{path} holds no vectors")
    return rows


def play(tmp_path, name):
    image = compile_bench(tmp_path, "tb_vectors.sv")
    path = CASES / f"{name}.txt"
    rows = read_vectors(path)
    codes = read_codes(run_image(image, f"+vectors={path}"))
    if max(codes) < len(rows) - 1 + LATENCY:
        raise ValueError("code log ends before the last vector reached the output")
    return rows, codes


def code_errors(rows, codes):
    errors = []
    for k, (position, _, expected, tolerance) in enumerate(rows):
        code = codes[k + LATENCY]
        if abs(code - expected) > tolerance:
            errors.append((position, expected, code))
    return errors


# ============================================================================
# Encoder
# ============================================================================

def test_vectors_match_model():
    for name, build in vectors.SETS.items():
        assert (CASES / f"{name}.txt").read_text() == "".join(build()), name


def test_every_code(tmp_path):
    rows, codes = play(tmp_path, "codes")
    assert [row[2] for row in rows[:64]] == list(range(64))
    assert {row[2] for row in rows[64:]} == {0, 63}
    assert code_errors(rows, codes) == []


def test_displaced_thresholds(tmp_path):
    rows, codes = play(tmp_path, "displaced")
    assert len(rows) > 5000
    assert code_errors(rows, codes) == []


def test_fine_bubble(tmp_path):
    rows, codes = play(tmp_path, "bubbles")
    assert all(row[3] == 1 for row in rows)
    assert code_errors(rows, codes) == []
    exact = sum(codes[k + LATENCY] == row[2] for k, row in enumerate(rows))
    assert exact >= len(rows) // 2


def test_latency(tmp_path):
    rows, codes = play(tmp_path, "latency")
    changes = [k for k in range(1, len(rows)) if rows[k][2] != rows[k - 1][2]]
    assert len(changes) == 3
    for k in changes:
        assert codes[k + LATENCY - 1] == rows[k - 1][2]
        assert codes[k + LATENCY] == rows[k][2]


# ============================================================================
# Calibration and reset
# ============================================================================

def read_offsets(path):
    offsets = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"unreadable offset line {line!r}")
        offsets.append((float(words[0]), int(words[1])))
    if len(offsets) != 14:
        raise ValueError("fourteen offsets expected")
    return offsets


def trim_codes(word):
    codes = []
    for i in range(14):
        field = (word >> (5 * i)) & 0x1F
        codes.append(field - 32 if field & 0x10 else field)
    return codes


def test_calibration(tmp_path):
    path = CASES / "offsets.txt"
    offsets = read_offsets(path)
    values = [offset for offset, _ in offsets]
    assert 0.95 in values and min(values) < 0 < max(values)
    assert len(set(values)) == 14

    image = compile_bench(tmp_path, "tb_calibration.sv")
    rows = read_log(run_image(image, f"+offsets={path}"),
                    r"edge (?P<edge>\d+) cal (?P<cal>[01]) done (?P<done>[01]) trim (?P<trim>[0-9a-f]{18})",
                    {"edge": int, "cal": int, "done": int, "trim": lambda text: int(text, 16)})
    assert [row["edge"] for row in rows] == list(range(1, len(rows) + 1))
    assert len(rows) > CAL_CLOCKS + 8

    done_edge = next(row["edge"] for row in rows if row["done"])
    assert done_edge == CAL_CLOCKS
    for row in rows:
        assert row["cal"] == (3 <= row["edge"] < CAL_CLOCKS)
        assert row["done"] == (row["edge"] >= CAL_CLOCKS)

    final = {row["trim"] for row in rows if row["done"]}
    assert len(final) == 1
    trims = trim_codes(final.pop())
    for offset, trim in zip(values, trims):
        assert trim == max(-16, min(15, math.floor(0.5 - offset)))
        assert abs(offset + trim) <= 0.5


def test_reset_leaves_no_unknown(tmp_path):
    image = compile_bench(tmp_path, "tb_reset.sv")
    rows = read_log(run_image(image),
                    r"(?P<when>start|rise|fall|reset) (?P<time>[\d.]+) rst_n (?P<rst_n>\S) cal (?P<cal>\S) "
                    r"done (?P<done>\S) code (?P<code>\S{6}) trim (?P<trim>\S{70})",
                    {"when": str, "time": float, "rst_n": str, "cal": str, "done": str, "code": str, "trim": str})
    assert len(rows) > 200
    assert sum(row["rst_n"] == "0" for row in rows) > 5
    for row in rows:
        outputs = row["cal"] + row["done"] + row["code"] + row["trim"]
        assert re.fullmatch(r"[01]+", outputs), f"unknown output at {row['time']} ns"
        if row["rst_n"] == "0":
            assert set(outputs) == {"0"}, f"output set in reset at {row['time']} ns"
    assert any(row["done"] == "1" for row in rows)


def test_cosim_wrapper_order(tmp_path):
    image = compile_bench(tmp_path, "tb_cosim.sv", WRAPPER)
    rows = read_log(run_image(image),
                    r"edge (?P<edge>\d+) wrapper (?P<wrapper>[0-9a-f]{20}) reference (?P<reference>[0-9a-f]{20})",
                    {"edge": int, "wrapper": str, "reference": str})
    assert len(rows) > 100
    assert all(row["wrapper"] == row["reference"] for row in rows)
    assert len({row["reference"] for row in rows}) > 10


# ============================================================================
# Readers reject broken input
# ============================================================================

def test_missing_image_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_image(tmp_path / "absent.vvp")


def test_garbled_log_fails():
    with pytest.raises(ValueError):
        read_codes("edge 0 code 0\nedge 1 code 1x\nend 2\n")
    with pytest.raises(ValueError):
        read_codes("edge 0 code 0\nedge 2 code 1\nend 3\n")
    with pytest.raises(ValueError):
        read_codes("edge 0 code 0\nedge 1 code 1\n")
    with pytest.raises(ValueError):
        read_codes("")


def test_garbled_vectors_fail(tmp_path):
    path = tmp_path / "broken.txt"
    path.write_text("0.500 1001 0 0\n1.500 1003\n")
    with pytest.raises(ValueError):
        read_vectors(path)
    image = compile_bench(tmp_path, "tb_vectors.sv")
    path.write_text("0.500 1001 0 0\n1.500 zz 1 0\n")
    with pytest.raises(RuntimeError):
        run_image(image, f"+vectors={path}")


# ============================================================================
# Co-simulation in ngspice
# ============================================================================

FIGURES = ("cal_clocks", "trim_errors", "code_errors", "levels")


def run_cosim(folder, image):
    """Run the co-simulation deck as plain ngspice with $ROOT resolved."""
    # ngspice lowercases sim_args, so the image goes into the run folder
    # under a lowercase name, as signoff does with its own copy.
    # ngspice's ivlng can hang for good when vvp can't open its image (one run
    # in four on two cores), so a missing image fails here, before ngspice.
    if not image.exists():
        raise RuntimeError(f"no logic image at {image}")
    shutil.copyfile(image, folder / "logic_image.vvp")
    local = "./logic_image.vvp"
    include = (ROOT / "benches" / "include" / "logic.inc").read_text()
    include = include.replace("$ROOT/build/logic/lizfa_cosim.vvp", local).replace("$ROOT", str(ROOT))
    (folder / "logic.inc").write_text(include)
    deck = (CASES / "cosim.sp").read_text().splitlines()
    body = [line.replace("$ROOT/benches/include/logic.inc", str(folder / "logic.inc")) for line in deck[1:]]
    top = [deck[0], ".param vdd=1.80 vddd=1.80", *body]
    (folder / "cosim.sp").write_text("\n".join(top) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error|unable to open", log):
        raise RuntimeError(f"ngspice run failed:\n{log[-3000:]}")
    figures = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", log)
        if not match:
            raise RuntimeError(f"figure {name} missing from the ngspice log")
        figures[name] = float(match[1])
    return figures


def test_cosim_deck(tmp_path):
    subprocess.run(["make", "-s", "logic"], cwd=ROOT, check=True)
    figures = run_cosim(tmp_path, IMAGE)
    assert figures == {"cal_clocks": CAL_CLOCKS, "trim_errors": 0, "code_errors": 0, "levels": 22}


def test_cosim_without_image_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_cosim(tmp_path, tmp_path / "absent.vvp")

