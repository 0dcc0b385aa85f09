import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))


def write(path, names, columns):
    """A file as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    rows = np.column_stack(columns)
    text = " " + " ".join(f"{name:<15}" for name in names) + "\n"
    text += "".join(" " + " ".join(f"{value: .8e}" for value in row) + " \n" for row in rows)
    Path(path).write_text(text)


def post(script, folder, *args):
    """Run a post-processing script as signoff does; returns (exit code, {figure: value}, output)."""
    done = subprocess.run([sys.executable, str(ROOT / "bench" / script), *args], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith(("note:", "error:")):
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


@pytest.fixture
def run_post():
    return post


@pytest.fixture
def wrdata():
    return write
