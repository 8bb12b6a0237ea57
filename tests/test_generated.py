import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("generator, netlist", [
    ("circuits/vref_dac.py", "circuits/vref_dac.sp"),
    ("circuits/zq_cal.py", "circuits/zq_cal.sp"),
    ("tb/blocks/dly_line.py", "tb/blocks/dly_line.sp"),
])
def test_committed_netlist_is_its_generator_output(generator, netlist):
    made = subprocess.run([sys.executable, str(ROOT / generator)], capture_output=True, text=True, check=True).stdout
    assert made == (ROOT / netlist).read_text()
