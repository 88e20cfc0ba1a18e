# Drawn area of the read path

import sys
import tempfile

from .. import cells, gds
from ..errors import InputError

# The kit's PCell library and its API, as the kit's KLayout start-up script adds them
LIBRARY_PATHS = ("python", "python/pycell4klayout-api/source/python")
LIBRARY_MODULE = "sg13g2_pycell_lib"


def load_library(kit):
    """Register the kit's PCell library in this Python, as KLayout's start-up script does.

    The library writes its preprocessed modules to fixed names in the temporary folder while it loads, so it
    loads in a temporary folder of its own, where no other process can remove them.
    """
    if LIBRARY_MODULE in sys.modules:
        return
    for folder in LIBRARY_PATHS:
        path = kit.klayout_path / folder
        if not path.is_dir():
            raise InputError(path, "is no folder, so the kit's PCell library cannot be loaded")
        if str(path) not in sys.path:
            sys.path.append(str(path))
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory() as folder:
        tempfile.tempdir = folder
        try:
            __import__(LIBRARY_MODULE)
        finally:
            tempfile.tempdir = saved


def column_box(kit, rows, sizes, source):
    """(width, height) in um of the column of that many rows, drawn from loaded sizes."""
    load_library(kit)
    layout, top = gds.draw(kit, cells.efuse_column.name(rows), sizes, source)
    box = gds.outline(kit, layout, top)
    return box.width(), box.height()
