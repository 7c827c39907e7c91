import os
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_units(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    deck = (CASES / "merged_units.sp").read_text().replace("$PDK_ROOT", pdk)
    (tmp_path / "merged_units.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "merged_units.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    currents = dict(re.findall(r"^(units|merged|plain|fingers) = (\S+)$", result.stdout, re.M))
    assert set(currents) == {"units", "merged", "plain", "fingers"}, result.stdout
    return {name: float(value) for name, value in currents.items()}


def test_m_on_a_kit_instance_multiplies_it(tmp_path):
    # nine units of 5 um at 0.7 V on the gate carry about 0.34 mA
    currents = run_units(tmp_path)
    assert currents["units"] == pytest.approx(3.41e-4, rel=0.02)
    assert currents["merged"] == pytest.approx(currents["units"], rel=1e-5)
    assert currents["plain"] == pytest.approx(currents["units"], rel=1e-5)
    assert currents["fingers"] != pytest.approx(currents["units"], rel=1e-5)
