# Cell layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from khufusesizer.gds import build  # noqa: E402
from khufusesizer.errors import InputError  # noqa: E402

# Report bad input; klayout -zz turns a SystemExit with a message into exit 0, so exit with a number
missing = [name for name in ("cell", "sizes", "gds") if name not in globals()]
if missing:
    print(f"error: layout/draw.py needs -rd {missing[0]}=...; run it as klayout -zz -rd cell=NAME "
          "-rd sizes=FILE -rd gds=FILE -r layout/draw.py", file=sys.stderr)
    sys.exit(2)
try:
    build(globals()["cell"], globals()["sizes"], globals()["gds"])
except InputError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(2)
