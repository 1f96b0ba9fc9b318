# ngspice runs for test decks

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ixora.models.ngspice import write_spiceinit


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    return combined / "sky130.lib.spice", combined / "spinit"


def run_case(folder, lib, spinit, includes, control=""):
    """Standard output of one deck at tt, in its own folder on one thread."""
    folder.mkdir()
    write_spiceinit(spinit, folder)
    deck = folder / "run.sp"
    lines = [f"* {Path(includes[-1]).stem}", f".lib {lib} tt", ".temp 25"]
    lines += [f".include {path}" for path in includes]
    lines += [f"{control}.end", ""]
    deck.write_text("\n".join(lines))
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert completed.returncode == 0, completed.stdout[-2000:]
    return completed.stdout
