"""Build each rules case as a GDS under build/rules/, run layout/rules.py on it and compare."""

import pathlib
import subprocess
import sys

import klayout.db as db

sys.dont_write_bytecode = True
ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
from rules import LAYERS  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rules"
BUILD = ROOT / "build" / "rules"
SCRIPT = ROOT / "layout" / "rules.py"
TOLERANCE_UM = 0.002


def read_case(path):
    case = {"top": "top", "ask": None, "gds": "good", "exit": None, "figures": {}, "rects": []}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "rect":
            case["rects"].append((words[1], *map(float, words[2:6])))
        elif words[0] == "expect" and words[1] == "exit":
            case["exit"] = int(words[2])
        elif words[0] == "expect":
            case["figures"][words[1]] = words[2]
        else:
            case[words[0]] = words[1]
    case["ask"] = case["ask"] or case["top"]
    return case


def build(case, path):
    if case["gds"] == "missing":
        path.unlink(missing_ok=True)
        return
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["top"])
    for name, x1, y1, x2, y2 in case["rects"]:
        layer = layout.layer(*LAYERS[name])
        top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))

    # a GDS cut short inside a record, then noise
    if case["gds"] == "garbled":
        data = path.read_bytes()
        path.write_bytes(data[:57] + bytes(range(7, 250, 3)))


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            found[name.strip()] = value.strip()
    return found


def check(case, result):
    problems = []
    if result.returncode != case["exit"]:
        problems.append(f"exit {result.returncode}, expected {case['exit']}")
    found = figures(result.stdout)
    for name, expected in case["figures"].items():
        value = found.get(name)
        if value is None:
            problems.append(f"{name} missing")
        elif expected.lstrip("-").replace(".", "").isdigit():
            if abs(float(value) - float(expected)) > TOLERANCE_UM:
                problems.append(f"{name} {value}, expected {expected}")
        elif not value.startswith(expected):
            problems.append(f"{name} '{value}', expected '{expected}'")
    return problems


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    passed = failed = 0
    for path in sorted(CASES.glob("*.txt")):
        case = read_case(path)
        gds = BUILD / (path.stem + ".gds")
        build(case, gds)
        result = subprocess.run([sys.executable, str(SCRIPT), str(gds), case["ask"]],
                                capture_output=True, text=True)
        problems = check(case, result)
        shown = figures(result.stdout)
        summary = ", ".join(f"{name} {shown.get(name, '-')}" for name in case["figures"])
        if problems:
            failed += 1
            print(f"FAIL {path.stem}: {'; '.join(problems)}")
            if result.stderr:
                print("     " + result.stderr.strip().splitlines()[-1])
        else:
            passed += 1
            print(f"pass {path.stem}: exit {result.returncode}" + (f", {summary}" if summary else ""))
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
