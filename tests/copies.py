# Copies of the repository's inputs for tests

import os
import shutil
import subprocess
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


def draw_cell(cell, sizes, gds):
    """Draw one cell from a sizes file with layout/draw.py under klayout -zz, and return the finished process."""
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.load().klayout_path), PDK="ihp-sg13g2")
    return subprocess.run(["klayout", "-zz", "-rd", f"cell={cell}", "-rd", f"sizes={sizes}", "-rd", f"gds={gds}",
                           "-r", str(ROOT / "layout" / "draw.py")],
                          capture_output=True, text=True, env=environment, timeout=300)
