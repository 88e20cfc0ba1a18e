# Link cover check tests

from pathlib import Path

import pytest

from copies import draw_cell
from khufusesizer import cells, kit, link_cover
from link_checks import LinkCheck, pytest_generate_tests  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "tests" / "cases" / "link_cover" / "draw_cases.py"
SIZES = ROOT / "sizing" / "efuse_otp_4x8.sizes.yaml"
BOUNDS = ROOT / "tests" / "cases" / "read_bounds"
ROWS = 4

# Keep the module on one pytest worker, so that the drawings of its fixtures are made once
pytestmark = pytest.mark.xdist_group(__name__)

# Passing cases: (layout, links)
PASSES = [
    ("clean", 1),
    ("edge_side", 1),
    ("edge_end", 1),
    ("two_links", 2),
]

# Failing cases: (layout, failed links, links, words of the report)
FAILS = [
    ("past_side", 1, 1, "Metal3 over the body at (0, 0; 0.005, 5) um"),
    ("past_end", 1, 1, "Metal2 over the body at (0, 4.995; 0.5, 5) um"),
    *[(f"over_{layer}", 1, 1, f"{layer} over the body at (0.15, 2.4; 0.35, 2.6) um")
      for layer in link_cover.VIAS],
    *[(f"over_{layer}", 1, 1, f"{layer} over the body at (0, 2; 0.5, 3) um")
      for layer in link_cover.CONDUCTORS if layer not in link_cover.VIAS],
    *[(f"open_{layer}", 1, 1, f"{layer} leaves the body open at (0, 0; 0.5, 5) um") for layer in link_cover.NOFILL],
    ("short_block", 1, 1, "GatPoly.nofill leaves the body open at (0, 4.995; 0.5, 5) um"),
    ("two_links_first_bad", 1, 2, "Metal4 over the body at (0, 1; 0.5, 1.5) um"),
    ("two_links_second_bad", 1, 2, "Metal4 over the body at (5, 1; 5.5, 1.5) um"),
]


class TestLinkCover(LinkCheck):
    MODULE, LABEL, DRAW, PASSES, FAILS, FAILING = link_cover, "link cover", DRAW, PASSES, FAILS, "over_Metal3"


# Drawn cells that hold links, with their link counts
LINKED = [(name, len(cells.get(name).links())) for name in cells.with_links(ROWS)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, installed_kit):
    folder = tmp_path_factory.mktemp("cells")
    for name, _ in LINKED:
        print(f"layout: drawing {name} from the 4x8 sizes")
        result = draw_cell(name, SIZES, folder / f"{name}.gds")
        assert result.returncode == 0, result.stderr
    return folder


@pytest.mark.parametrize("name,links", LINKED)
def test_cells_pass(name, links, drawn, capsys):
    assert link_cover.main([str(drawn / f"{name}.gds")]) == 0
    out = capsys.readouterr().out.strip()
    print(f"{name}: {out.splitlines()[-1]}")
    assert out.endswith(f"link cover: PASS ({links} links)")


def test_widest_read_nmos_passes(tmp_path, installed_kit, capsys):
    sizes = BOUNDS / "maximum" / "efuse_otp_4x8.sizes.yaml"
    gds = tmp_path / "efuse_bitcell.gds"
    print("layout: drawing efuse_bitcell at the maximum of the read bounds")
    result = draw_cell("efuse_bitcell", sizes, gds)
    assert result.returncode == 0, result.stderr
    assert link_cover.main([str(gds)]) == 0
    out = capsys.readouterr().out.strip()
    print(f"efuse_bitcell at the maximum: {out.splitlines()[-1]}")
    assert out.endswith("link cover: PASS (2 links)")


def test_kit_names_every_layer(installed_kit):
    names = [*link_cover.CONDUCTORS, *link_cover.NOFILL]
    print(f"{len(names)} layers: {', '.join(names)}")
    for name in names:
        assert kit.load().layer(name)
