import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from pixelfront.figures import MissingFigure, read_figures

HERE = ROOT / "flow/sequencer"
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow/sequencer")).resolve()
STAGES = "sky130hd/sequencer/base"
MINUTES = 20

TIMING = """read_db {results}/6_final.odb
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef

check_setup -verbose
foreach corner {{slow fast}} {{
    report_checks -corner $corner -path_delay max -group_path_count 5 > {work}/timing_setup_$corner.rpt
    report_checks -corner $corner -path_delay min -group_path_count 5 > {work}/timing_hold_$corner.rpt
    puts "setup_slack_${{corner}}_ns = [sta::worst_slack -corner $corner -max]"
    puts "hold_slack_${{corner}}_ns = [sta::worst_slack -corner $corner -min]"
}}

check_antennas -report_file {work}/antennas.rpt
"""


def fail(message):
    sys.exit(f"flow: {message}")


def run(command, log, minutes):
    try:
        result = subprocess.run(command, cwd=WORK, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        fail(str(error))
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} timed out after {minutes} minutes")
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


for name in ("FLOW_HOME", "PDK_ROOT"):
    if not os.environ.get(name):
        fail(f"{name} is not set")
library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
slow = library / "sky130_fd_sc_hd__ss_100C_1v60.lib"
fast = library / "sky130_fd_sc_hd__ff_n40C_1v95.lib"

# stock flow, from a clean folder
WORK.mkdir(parents=True, exist_ok=True)
for folder in ("logs", "objects", "reports", "results"):
    shutil.rmtree(WORK / folder, ignore_errors=True)
began = time.monotonic()
run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={HERE}/config.mk", f"WORK_HOME={WORK}",
     f"PROJECT_ROOT={ROOT}", "NUM_CORES=2"], WORK / "make.log", MINUTES)
print(f"flow took {time.monotonic() - began:.0f} s")

# timing and antennas of the routed design
results = WORK / "results" / STAGES
for needed in ("6_final.odb", "6_final.spef", "6_final.gds"):
    if not (results / needed).is_file():
        fail(f"{needed} is missing from {results}")
script = WORK / "final_timing.tcl"
script.write_text(TIMING.format(results=results, slow=slow, fast=fast, sdc=HERE / "constraint.sdc", work=WORK))
log = run(["openroad", "-no_init", "-exit", str(script)], WORK / "final_timing.log", 5)

try:
    slacks = read_figures(log, [f"{check}_slack_{corner}_ns" for check in ("setup", "hold") for corner in ("slow", "fast")])
except MissingFigure as error:
    fail(f"final timing: {error}")
if any(abs(value) > 1e6 for value in slacks.values()):
    fail(f"final timing found no constrained path: {slacks}")

antennas = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", log)
if len(antennas) != 1:
    fail("final timing: no antenna count")

# violations left by the detailed router
metrics = WORK / "logs" / STAGES / "5_2_route.json"
try:
    drc = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
except (OSError, ValueError, KeyError) as error:
    fail(f"no DRC count in {metrics}: {error}")

for corner in ("slow", "fast"):
    print(f"{corner}: setup slack {slacks[f'setup_slack_{corner}_ns']:.3f} ns, "
          f"hold slack {slacks[f'hold_slack_{corner}_ns']:.3f} ns")
print(f"detailed-route DRC violations {drc}, antenna net violations {antennas[0]}")
print(f"setup_slack_ns = {min(slacks['setup_slack_slow_ns'], slacks['setup_slack_fast_ns']):.4f}")
print(f"hold_slack_ns = {min(slacks['hold_slack_slow_ns'], slacks['hold_slack_fast_ns']):.4f}")
print(f"route_violations = {int(drc) + int(antennas[0])}")
