import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from pixelfront.figures import MissingFigure, read_figures

WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
PARAMS = ROOT / "model/params_tt.txt"

BENCHES = [
    {"name": "model", "sources": ["rtl/sequencer.sv", "model/channel.sv", "tests/cases/sequencer_model_tb.sv"],
     "plusargs": [f"+params={PARAMS}"], "figure": "failures", "minutes": 10},
    {"name": "reset", "sources": ["rtl/sequencer.sv", "tests/cases/sequencer_reset_tb.sv"],
     "plusargs": [], "figure": "reset_unknowns", "minutes": 1},
    {"name": "reset_count", "sources": ["rtl/sequencer.sv", "tests/cases/sequencer_reset_count_tb.sv"],
     "plusargs": [], "figure": "reset_count_errors", "minutes": 1},
]


def run(command, log, minutes):
    try:
        result = subprocess.run(command, cwd=WORK, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        sys.exit(f"logic: {error}")
    except subprocess.TimeoutExpired:
        sys.exit(f"logic: {command[0]} timed out after {minutes} minutes, {log.name}")
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        sys.exit(f"logic: {command[0]} exited with {result.returncode}, see {log}")
    return text


def simulate(bench):
    binary = WORK / f"{bench['name']}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(ROOT / source) for source in bench["sources"]],
        WORK / f"{bench['name']}_compile.log", 2)
    log = run(["vvp", "-n", str(binary)] + bench["plusargs"], WORK / f"{bench['name']}.log", bench["minutes"])

    errors = [line for line in log.splitlines() if re.match(r"(ERROR|FATAL):", line)]
    if errors:
        sys.exit(f"logic: {bench['name']}: {errors[0]}")
    try:
        value = read_figures(log, [bench["figure"]])[bench["figure"]]
    except MissingFigure as error:
        sys.exit(f"logic: {bench['name']}: {error}")

    # each failed check prints one FAIL line, so a count that disagrees means a garbled log
    misses = [line for line in log.splitlines() if line.startswith("FAIL")]
    for line in misses:
        print(f"{bench['name']}: {line}")
    if len(misses) != value:
        sys.exit(f"logic: {bench['name']}: {len(misses)} FAIL lines against {bench['figure']} = {value:g}")
    return value


WORK.mkdir(parents=True, exist_ok=True)
figures = {bench["figure"]: simulate(bench) for bench in BENCHES}
for name, value in figures.items():
    print(f"{name} = {value:g}")
