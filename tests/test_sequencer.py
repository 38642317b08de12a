import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_bench(bench, tmp_path):
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "rtl/sequencer.sv"),
                    str(ROOT / "tests/cases" / bench)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def test_chattering_comparator_counts_once_a_strobe(tmp_path):
    status, log = run_bench("sequencer_chatter_tb.sv", tmp_path)
    assert status == 0, log
    assert "FAIL" not in log, log
    assert "PASS" in log, log
