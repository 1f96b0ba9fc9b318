# README commands as written

import shlex
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = "build/venv/bin/python"


def command_blocks(text):
    """Indented command lines of a markdown text, with their backslash continuations joined."""
    commands, current = [], ""
    for line in text.splitlines():
        if not line.startswith("    "):
            if current:
                commands.append(current)
            current = ""
            continue
        piece = line.strip()
        if current:
            current += " " + piece.rstrip("\\").strip()
        elif piece.split(" ", 1)[0] in (PYTHON, "make"):
            current = piece.rstrip("\\").strip()
        if current and not piece.endswith("\\"):
            commands.append(current)
            current = ""
    if current:
        commands.append(current)
    return commands


def test_command_blocks_are_read_with_their_continuations():
    text = "Text\n\n    build/venv/bin/python -m a x \\\n        --y z\n\nMore\n\n    make slice\n    other words\n"
    assert command_blocks(text) == ["build/venv/bin/python -m a x --y z", "make slice"]


def test_readme_names_no_bare_python():
    # the package lives in build/venv, so a bare python3 stops with "No module named 'gdstk'"
    text = (ROOT / "README.md").read_text()
    bare = [line for line in text.splitlines() if "python3 -m" in line]
    assert bare == [], bare


README_COMMANDS = command_blocks((ROOT / "README.md").read_text())


def test_readme_has_commands():
    print(f"readme: {len(README_COMMANDS)} command blocks", flush=True)
    assert len(README_COMMANDS) >= 2


@pytest.mark.parametrize("command", README_COMMANDS)
def test_readme_command_runs_as_written(command):
    # The test stage runs after make check, so the build folders that the commands read are there.
    completed = subprocess.run(["bash", "-c", command], cwd=ROOT, capture_output=True, text=True)
    print(f"readme: {command[:80]} exits {completed.returncode}", flush=True)
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
