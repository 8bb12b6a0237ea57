import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_vref_dac_netlist_is_its_generator_output():
    made = subprocess.run([sys.executable, str(ROOT / "circuits" / "vref_dac.py")], capture_output=True, text=True,
                          check=True).stdout
    assert made == (ROOT / "circuits" / "vref_dac.sp").read_text()
