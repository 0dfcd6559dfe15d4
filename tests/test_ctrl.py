# ------------------------------------------------------------------------------
# test_ctrl.py   Controller testbench in Icarus
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_controller_bench(tmp_path):
    binary = tmp_path / "olite_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests/rtl/olite_ctrl_tb.sv"), str(ROOT / "rtl/olite_ctrl.sv"),
                    str(ROOT / "rtl/olite_clock_gate.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            timeout=300, check=True)
    found = re.findall(r"^bench_failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    assert int(found[0]) == 0, result.stdout
