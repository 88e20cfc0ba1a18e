# Cell layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from khufusesizer.cells import drawing  # noqa: E402
from khufusesizer.errors import InputError  # noqa: E402

# Report bad input; klayout -zz turns a SystemExit with a message into exit 0, so exit with a number
try:
    drawing.build(cell, sizes, gds)  # noqa: F821 (given with -rd)
except NameError as error:
    print(f"error: layout/draw.py needs -rd cell=NAME -rd sizes=FILE -rd gds=FILE ({error})", file=sys.stderr)
    sys.exit(2)
except InputError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(2)
