# Copies of the repository's inputs for tests

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from khufusesizer import kit

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizing" / "efuse_otp_4x8.sizes.yaml"


def sizes_file(folder, text, name="efuse_otp_4x8.sizes.yaml"):
    """Write sizes text into folder/sizing beside a copy of the specifications, as the repository holds them."""
    folder = Path(folder)
    if not (folder / "spec").exists():
        shutil.copytree(ROOT / "spec", folder / "spec")
    path = folder / "sizing" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def klayout(arguments):
    """Run klayout -zz with the kit's KLayout folder, in a temporary folder of its own, and return the finished
    process. The kit's PCell library writes files of fixed names to the temporary folder, which two KLayout
    processes would share."""
    with tempfile.TemporaryDirectory() as folder:
        environment = dict(os.environ, KLAYOUT_PATH=str(kit.load().klayout_path), PDK="ihp-sg13g2", TMPDIR=folder)
        return subprocess.run(["klayout", "-zz", *arguments], capture_output=True, text=True, env=environment,
                              timeout=300)


def draw_cell(cell, sizes, gds):
    """Draw one cell from a sizes file with layout/draw.py, and return the finished process."""
    return klayout(["-rd", f"cell={cell}", "-rd", f"sizes={sizes}", "-rd", f"gds={gds}",
                    "-r", str(ROOT / "layout" / "draw.py")])
