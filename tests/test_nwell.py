# N-well check tests

from pathlib import Path

import pytest

from khufusesizer import nwell
from link_checks import LinkCheck, pytest_generate_tests  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "tests" / "cases" / "nwell" / "draw_cases.py"

# Keep the module on one pytest worker, so that the cases of its fixture are drawn once
pytestmark = pytest.mark.xdist_group(__name__)

# Passing cases: (layout, links)
PASSES = [
    ("clean", 1),
    ("flush", 1),
    ("ptap_gap", 1),
    ("two_links", 2),
]

# Failing cases: (layout, failed links, links, words of the report)
FAILS = [
    ("outside", 1, 1, "leaves NWell at (0, 0; 0.005, 5) um"),
    ("no_well", 1, 1, "link (0, 0; 0.5, 5) um: FAIL, not on NWell"),
    ("ptap_abut", 1, 1, "touches Activ at (1.5, 0; 2.28, 0.78) um"),
    ("ptap_corner", 1, 1, "touches Activ at (1.5, 6.5; 2.28, 7.28) um"),
    ("ntap", 1, 1, "touches Activ at (1.74, 2; 2.52, 2.78) um"),
    ("merged", 1, 1, "touches GatPoly at (1.68, 1.895; 1.81, 2.405) um"),
    ("stray_cont", 1, 1, "touches Cont at (0.9, 2.5; 1.06, 2.66) um"),
    ("stray_poly", 1, 1, "touches GatPoly at (0.9, 1; 1.03, 3) um"),
    ("shared", 2, 2, "holds 2 rsil bodies"),
    ("two_links_first_bad", 1, 2, "touches Activ at (-1.78, 0; -1, 0.78) um"),
    ("two_links_second_bad", 1, 2, "touches Activ at (10, 0; 10.78, 0.78) um"),
]


class TestNwell(LinkCheck):
    MODULE, LABEL, DRAW, PASSES, FAILS, FAILING = nwell, "nwell", DRAW, PASSES, FAILS, "outside"
