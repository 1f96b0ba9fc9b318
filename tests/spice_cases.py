# ngspice runs for test decks

import contextlib
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ixora.models import characterize, liberty
from ixora.models.ngspice import write_spiceinit

ROOT = Path(__file__).resolve().parent.parent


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


def tt_setup(config, tools=("ngspice", "signoff")):
    """Models, spinit, tt corner, spice options, kit Liberty and header, and the library's cells by name."""
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    try:
        lib, spinit, kit_folder = characterize.kit_paths()
        with contextlib.chdir(ROOT):
            corner = {corner.name: corner for corner in characterize.read_corners(config)}["tt"]
            options = characterize.read_spice_options(config)
        specs = characterize.read_cells(ROOT / "cells" / "library.toml", str(ROOT / "cells" / "{cell}.spice"))
        kit_liberty = kit_folder / f"sky130_fd_sc_hd__{corner.label}.lib"
        header = liberty.read_kit_header(kit_liberty)
    except (characterize.CharacterizeError, liberty.LibertyError) as error:
        pytest.fail(str(error))
    return dict(lib=lib, spinit=spinit, corner=corner, options=options, kit_liberty=kit_liberty, header=header,
                specs={spec.name: spec for spec in specs})


def signoff_extract(config, cells, folder, tag):
    """Folder of the netlists that signoff extract writes for these cells."""
    command = ["signoff", "extract", str(config), *cells, "--to", str(folder / "extracted"),
               "--out", str(folder / "extract")]
    print(f"{tag}: {' '.join(command)}", flush=True)
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if completed.returncode != 0:
        pytest.fail(f"signoff extract failed:\n{completed.stdout[-2000:]}{completed.stderr[-2000:]}")
    return folder / "extracted"
