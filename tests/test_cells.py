# Registered cell tests

import tomllib
import types
from pathlib import Path

import klayout.db as db
import pytest

from copies import draw_cell as draw
from copies import klayout
from copies import sizes_file
from khufusesizer import cells, gds, kit, layers, nwell
from khufusesizer.__main__ import main
from khufusesizer.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizing" / "efuse_otp_4x8.sizes.yaml"
CONFIGURATION = ROOT / "signoff" / "efuse_otp.toml"
SPEC = "spec/efuse_otp_4x8.yaml"
ROWS = 4

# Keep the module on one pytest worker, so that the drawings of its fixture are made once
pytestmark = pytest.mark.xdist_group(__name__)
NAMES = cells.names(ROWS)
DRAWN = cells.drawn(ROWS)
SIZED = list(cells.CELLS)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, installed_kit):
    folder = tmp_path_factory.mktemp("cells")
    for name in DRAWN:
        print(f"layout: drawing {name} from the 4x8 sizes")
        result = draw(name, SIZES, folder / f"{name}.gds")
        assert result.returncode == 0, result.stderr
    return folder


def labels(gds):
    """Port texts of the top cell with the kit name of the metal they lie on."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    names = {kit.load().layer(f"Metal{number}.text"): f"Metal{number}" for number in range(1, 6)}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
    return top.name, found


# Registry against the sign-off configuration
def test_registry_equals_signoff_cells():
    entries = tomllib.loads(CONFIGURATION.read_text())["cell"]
    print(f"cells: registry {NAMES}, sign-off {[entry['name'] for entry in entries]}")
    assert [entry["name"] for entry in entries] == NAMES
    for entry in entries:
        module = cells.get(entry["name"])
        assert entry["ports"].split() == list(module.PORTS)
        assert entry["layout"] == (f"build/gds/{module.NAME}.gds" if module.NAME in DRAWN else "")
        assert entry["schematic"] == f"netlists/{module.NAME}.spice"


def test_makefile_reads_the_registry(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["cells", SPEC]) == 0
    assert capsys.readouterr().out.split() == NAMES
    assert main(["cells", SPEC, "--drawn"]) == 0
    assert capsys.readouterr().out.split() == DRAWN
    assert main(["cells", SPEC, "--links"]) == 0
    assert capsys.readouterr().out.split() == cells.with_links(ROWS)


def test_column_takes_its_rows_from_the_specification(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["cells", "spec/efuse_otp_8x8.yaml"]) == 0
    names = capsys.readouterr().out.split()
    print(f"cells of the 8x8 specification: {names}")
    assert names == [*SIZED, "efuse_column_8"]
    column = cells.get("efuse_column_8")
    assert column.PORTS[2:10] == tuple(f"WWL[{row}]" for row in range(8))
    assert [name for name, _, _ in column.instances()] == [*[f"Xrow{row}" for row in range(8)], "Xload", "Xsense"]


@pytest.mark.parametrize("name", ["efuse_column_0", "efuse_column_x", "efuse_columns_4"])
def test_column_name_without_rows_is_refused(name):
    with pytest.raises(InputError) as caught:
        cells.get(name)
    print(caught.value)
    assert f"'{name}' is not" in str(caught.value)


def test_unknown_cell_is_refused(tmp_path):
    result = draw("nocell", SIZES, tmp_path / "nocell.gds")
    print(f"layout: {result.stderr.strip()}")
    assert result.returncode == 2 and "'nocell' is not a registered cell" in result.stderr
    assert not (tmp_path / "nocell.gds").exists()


def test_missing_argument_is_refused():
    result = klayout(["-rd", "cell=efuse_bitcell", "-r", str(ROOT / "layout" / "draw.py")])
    print(f"layout: {result.stderr.strip()}")
    assert result.returncode == 2 and "needs -rd sizes=" in result.stderr


# Each registered cell
@pytest.mark.parametrize("name", NAMES)
def test_committed_netlist_equals_fresh(name, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    print(f"netlist: generating {name} from the 4x8 sizes")
    assert main(["netlists", "sizing/efuse_otp_4x8.sizes.yaml", "--out", str(tmp_path)]) == 0
    assert (tmp_path / f"{name}.spice").read_text() == (ROOT / "netlists" / f"{name}.spice").read_text()


@pytest.mark.parametrize("name", NAMES)
def test_netlist_holds_the_ports_and_devices(name, monkeypatch):
    monkeypatch.chdir(ROOT)
    module = cells.get(name)
    text = (ROOT / "netlists" / f"{name}.spice").read_text()
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    print(f"netlist: {name} has {len(instances)} instances")
    assert f".subckt {name} {' '.join(module.PORTS)}" in text
    if name in SIZED:
        assert instances == [f"X{device}" for device in module.DEVICES]
    else:
        assert instances == [instance for instance, _, _ in module.instances()]
    assert " m=" not in text


@pytest.mark.parametrize("name", DRAWN)
def test_labels_equal_ports(name, drawn):
    top, found = labels(drawn / f"{name}.gds")
    module = cells.get(name)
    print(f"layout: {name} labels {sorted(found)}")
    assert top == name
    assert found == module.PORT_METALS


@pytest.mark.parametrize("name", cells.with_links(ROWS))
def test_nwell_check_passes(name, drawn, capsys):
    links = len(cells.get(name).links())
    assert nwell.main([str(drawn / f"{name}.gds")]) == 0
    assert f"nwell: PASS ({links} link" in capsys.readouterr().out


# Each drawing against its committed per-layer summary, which make layers rewrites
@pytest.mark.parametrize("name", DRAWN)
def test_drawing_equals_its_layer_summary(name, drawn):
    fresh = layers.text(drawn / f"{name}.gds", "sizing/efuse_otp_4x8.sizes.yaml")
    differences = layers.compare(ROOT / "tests" / "cases" / "layers" / f"{name}{layers.SUFFIX}", fresh,
                                 f"{name} as drawn now")
    print("\n".join(differences) or f"{name}: every layer and text as committed")
    assert not differences, "the drawing changed; check the difference and run make layers"


def narrowed(name, tmp_path):
    """A sizes file whose first mirrored pair of a cell differs by two grid steps a finger, and that pair."""
    module = cells.get(name)
    left, right = module.PAIRS[0]
    text = SIZES.read_text()
    block = text[text.index(f"  {name}:"):]
    line = next(line for line in block.splitlines() if line.strip().startswith(f"{right}:"))
    width = line.split("w_um:")[1].split(",")[0].strip()
    fingers = int(line.split("fingers:")[1].strip(" }")) if "fingers:" in line else 1

    # Narrow the right device by two grid steps a finger, which keeps it legal
    narrower = f"{float(width) - 0.01 * fingers:g}"
    narrow = text.replace(block, block.replace(line, line.replace(f"w_um: {width}", f"w_um: {narrower}"), 1))
    return sizes_file(tmp_path, narrow), left, right


@pytest.mark.parametrize("name", SIZED)
def test_asymmetric_sizes_leave_no_netlist(name, tmp_path, capsys):
    sizes, left, right = narrowed(name, tmp_path)
    assert main(["netlists", str(sizes), "--out", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    print(f"netlist: {error.strip()}")
    assert f"efuse_otp_4x8.sizes.yaml: {name} {left} and {right} must be equal" in error
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name", DRAWN)
def test_asymmetric_sizes_leave_no_gds(name, tmp_path):
    part = name if name in SIZED else "efuse_bitcell"
    sizes, left, right = narrowed(part, tmp_path)
    gds = tmp_path / "out" / f"{name}.gds"
    result = draw(name, sizes, gds)
    print(f"layout: {result.stderr.strip()}")
    assert result.returncode == 2
    assert f"efuse_otp_4x8.sizes.yaml: {part} {left} and {right} must be equal" in result.stderr
    assert not gds.parent.exists()


@pytest.mark.parametrize("target", ["file", "under_file"])
def test_gds_that_cannot_be_written_is_refused(tmp_path, target):
    (tmp_path / "blocker").write_text("a file\n")
    gds = tmp_path / "blocker" if target == "file" else tmp_path / "blocker" / "efuse_bitcell.gds"
    if target == "file":
        (tmp_path / "blocker").unlink()
        gds.mkdir()
    result = draw("efuse_bitcell", SIZES, gds)
    print(f"layout: {result.stderr.strip()}")
    assert result.returncode == 2 and "Traceback" not in result.stderr
    assert result.stderr.startswith(f"error: {tmp_path / 'blocker'}: ")
    assert (tmp_path / "blocker").is_dir() if target == "file" else (tmp_path / "blocker").read_text() == "a file\n"


def test_undrawn_cell_is_refused(tmp_path, monkeypatch):
    # Register a cell with no generator, because every cell of the registry is drawn
    monkeypatch.setitem(cells.CELLS, "undrawn", types.SimpleNamespace(NAME="undrawn"))
    with pytest.raises(InputError) as caught:
        gds.build("undrawn", SIZES, tmp_path / "undrawn.gds")
    print(f"layout: {caught.value}")
    assert str(caught.value) == "layout: undrawn has no layout generator yet"
    assert not (tmp_path / "undrawn.gds").exists()


@pytest.mark.parametrize("name", DRAWN)
def test_missing_sizes_leave_no_gds(name, tmp_path):
    gds = tmp_path / f"{name}.gds"
    result = draw(name, tmp_path / "missing.sizes.yaml", gds)
    print(f"layout: {result.stderr.strip()}")
    assert result.returncode == 2 and "missing.sizes.yaml: cannot be read" in result.stderr
    assert not gds.exists()


# Read NMOS fingers of the bit cell at the 20.6 um pitch: at most 3.795 um a finger and 12 fingers fit
@pytest.mark.parametrize("width, fingers, refusal", [
    (3.795, 1, None),
    (3.8, 1, "MN2 is 3.8 um a finger, and at most 3.795 um a finger fits left of the cell's middle"),
    (7.2, 12, None),
    (7.8, 13, "MN2 has 13 fingers, and at most 12 fit between RWL and the N shelf"),
])
def test_read_nmos_fingers_at_the_pitch(width, fingers, refusal, tmp_path):
    text = SIZES.read_text()
    cell, rest = text.split("  bl_column:")
    for device in ("MN2", "MN4"):
        old = f"    {device}: {{model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13, fingers: 1}}"
        assert old in cell
        cell = cell.replace(old, f"    {device}: {{model: sg13_lv_nmos, w_um: {width:g}, l_um: 0.13, "
                                 f"fingers: {fingers}}}")
    text = cell + "  bl_column:" + rest
    gds = tmp_path / "out" / "efuse_bitcell.gds"
    result = draw("efuse_bitcell", sizes_file(tmp_path, text), gds)
    print(f"layout: {width:g} um in {fingers} fingers: {result.stdout.strip() or result.stderr.strip()}")
    if refusal is None:
        assert result.returncode == 0, result.stderr
        assert gds.is_file()
    else:
        assert result.returncode == 2 and refusal in result.stderr
        assert not gds.parent.exists()
