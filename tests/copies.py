# Copies of the repository's inputs for tests

import shutil
from pathlib import Path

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
