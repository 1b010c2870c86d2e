import subprocess
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"


@pytest.mark.parametrize("cell", ["vieref_dist", "vieref_startup", "vieref_ota"])
def test_generated_schematic_is_current(cell, tmp_path):
    script = XSCHEM / f"draw_{cell.removeprefix('vieref_')}.py"
    written = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(script), "{}", str(written)], check=True, cwd=XSCHEM)
    assert written.read_text() == (XSCHEM / f"{cell}.sch").read_text()
