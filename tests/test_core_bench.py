import re
import subprocess
from pathlib import Path

import pytest

CORE = Path(__file__).resolve().parents[1] / "benches" / "core.sp"


def measured(tmp_path, sources):
    """The core bench's own control section run on known outputs in place of the core."""
    control = CORE.read_text().split(".control", 1)[1]
    deck = tmp_path / "known.sp"
    deck.write_text("core bench measurement on known outputs\n" + sources + "\n.control" + control)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^f_high_mhz = ([-+0-9.eE]+)\s*$", result.stdout, re.M)
    return float(found[0]) if found else None


# outn lags outp by half a period, as the ring's taps do
def test_core_measurement_known_frequency(tmp_path):
    sources = ("voutp outp 0 sin(0.9 0.9 923.3e6 0 0 0)\n"
               "voutn outn 0 sin(0.9 0.9 923.3e6 0 0 180)\n"
               "vtune vtune 0 0.6\n")
    assert measured(tmp_path, sources) == pytest.approx(923.3, rel=2e-3)


def test_core_measurement_without_oscillation_prints_nothing(tmp_path):
    sources = "voutp outp 0 1.2\nvoutn outn 0 0.6\nvtune vtune 0 0.6\n"
    assert measured(tmp_path, sources) is None
