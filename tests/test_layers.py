# Per-layer summary tests

from pathlib import Path

import klayout.db as db
import pytest

from khufusesizer import kit, layers
from khufusesizer.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layers_check"


def small_cell(path, right=2.0):
    """Two Metal1 boxes that overlap by 1 x 1 um, a Via1 cut and a label."""
    installed = kit.load()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small")
    metal = layout.layer(*installed.layer("Metal1"))
    top.shapes(metal).insert(db.DBox(0, 0, right, 3))
    top.shapes(metal).insert(db.DBox(1, 2, 4, 5))
    top.shapes(layout.layer(*installed.layer("Via1"))).insert(db.DBox(0.5, 0.5, 0.69, 0.69))
    top.shapes(layout.layer(*installed.layer("Metal1.text"))).insert(db.DText("VSS", db.DTrans(0.25, 0.75)))
    layout.write(str(path))
    return path


def test_summary_against_hand_calculation(tmp_path, installed_kit):
    # Merged Metal1: 2 x 3 + 3 x 3 less the 1 x 1 overlap = 14 um2 in the box (0, 0) to (4, 5)
    _, shapes, texts = layers.summary(small_cell(tmp_path / "small.gds"))
    print("\n".join(shapes + texts))
    assert shapes == ["Metal1.drawing 14.0000 0.000 0.000 4.000 5.000",
                      "Via1.drawing 0.0361 0.500 0.500 0.690 0.690"]
    assert texts == ["Metal1.text 0.250 0.750 VSS"]


def test_written_summary_reads_back(tmp_path, installed_kit):
    content = layers.text(small_cell(tmp_path / "small.gds"), "a test drawing")
    shapes, texts = layers.rows(content, "small")
    assert shapes["Metal1.drawing"] == (14.0, 0.0, 0.0, 4.0, 5.0)
    assert texts == {("Metal1.text", 0.25, 0.75, "VSS")}


def test_same_drawing_agrees(tmp_path, installed_kit):
    committed = tmp_path / "small.layers.txt"
    committed.write_text(layers.text(small_cell(tmp_path / "small.gds"), "a test drawing"))
    assert layers.compare(committed, layers.text(tmp_path / "small.gds", "another source")) == []


def test_one_grid_step_shows(tmp_path, installed_kit):
    # Widening the first box by 5 nm adds 0.015 um2, of which 0.005 um2 lies under the second box
    committed = tmp_path / "small.layers.txt"
    committed.write_text(layers.text(small_cell(tmp_path / "small.gds"), "a test drawing"))
    moved = layers.text(small_cell(tmp_path / "moved.gds", right=2.005), "a test drawing")
    differences = layers.compare(committed, moved)
    print("\n".join(differences))
    assert "-Metal1.drawing 14.0000 0.000 0.000 4.000 5.000" in differences
    assert "+Metal1.drawing 14.0100 0.000 0.000 4.000 5.000" in differences


@pytest.mark.parametrize("name, words", [
    ("garbled_number", "line 2 of the layer table is not a layer and five numbers"),
    ("garbled_text", "text line 'Metal1.text 1.000' is not a layer, two numbers and a string"),
    ("no_header", "does not start with the column line"),
    ("no_text_table", "has no text table"),
    ("doubled_layer", "layer Metal1.drawing is listed twice"),
    ("no_layer", "lists no layer"),
])
def test_garbled_summary_is_refused(name, words):
    path = CASES / f"{name}.layers.txt"
    with pytest.raises(InputError) as caught:
        layers.rows(path.read_text(), path)
    print(caught.value)
    assert str(caught.value).startswith(str(path))
    assert words in str(caught.value)


def test_missing_summary_is_refused(tmp_path):
    with pytest.raises(InputError) as caught:
        layers.compare(tmp_path / "absent.layers.txt", "")
    assert "no such file; make layers writes it" in str(caught.value)


def test_missing_or_garbled_gds_is_refused(tmp_path, installed_kit):
    with pytest.raises(InputError) as caught:
        layers.summary(tmp_path / "absent.gds")
    assert "no such file" in str(caught.value)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(InputError) as caught:
        layers.summary(garbled)
    print(caught.value)
    assert "cannot be read as a layout" in str(caught.value)


def test_check_leaves_the_summaries_alone(tmp_path, installed_kit, capsys):
    gds = small_cell(tmp_path / "small.gds")
    out = tmp_path / "summaries"
    assert layers.main([str(gds), "--source", "a test drawing", "--out", str(out)]) == 0
    written = (out / "small.layers.txt").read_text()
    (tmp_path / "moved").mkdir()
    moved = small_cell(tmp_path / "moved" / "small.gds", right=3.0)
    assert layers.main([str(moved), "--source", "a test drawing", "--out", str(out), "--check"]) == 1
    assert "layers: small differs" in capsys.readouterr().out
    assert (out / "small.layers.txt").read_text() == written
