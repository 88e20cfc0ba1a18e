# bl_column layout tests

import re
from pathlib import Path

import klayout.db as db
import pytest

from copies import draw_cell, sizes_file
from khufusesizer import kit, sizes
from khufusesizer.cells import bl_column

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizing" / "efuse_otp_4x8.sizes.yaml"
BOUNDS = ROOT / "tests" / "cases" / "read_bounds"
POINTS = {"nominal": SIZES, **{folder.name: folder / SIZES.name for folder in sorted(BOUNDS.iterdir())}}

# Widest device that the 20.6 um pitch leaves room for
WIDEST = 8.6

# Keep the module on one pytest worker, so that the drawings of its fixture are made once
pytestmark = pytest.mark.xdist_group(__name__)


def draw(sizes_path, gds):
    return draw_cell("bl_column", sizes_path, gds)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, installed_kit):
    folder = tmp_path_factory.mktemp("bl_column")
    paths = {}
    for point, path in POINTS.items():
        print(f"layout: drawing bl_column at {point}")
        paths[point] = folder / f"{point}.gds"
        result = draw(path, paths[point])
        assert result.returncode == 0, result.stderr
    return paths


def flat(gds):
    """Merged regions of every layer of the drawn cell by kit layer name, and the cell's width in dbu."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    names = {number: name for name, number in kit.load().layers.items()}
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        regions[name.removesuffix(".drawing")] = db.Region(top.begin_shapes_rec(index)).merged()
    width = regions["prBoundary.boundary"].bbox().width()
    return regions, width, layout.dbu


def channels(regions):
    """The gate areas of the drawn devices, bottom row first and left before right."""
    gates = regions["Activ"] & regions["GatPoly"]
    return sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: (box.bottom, box.left))


def resized(tmp_path, changes):
    """The 4x8 sizes with bl_column devices changed, as {device: {key: value}}."""
    text = SIZES.read_text()
    block = text[text.index("  bl_column:"):text.index("  sa_dff:")]
    changed = block
    for device, values in changes.items():
        line = next(line for line in block.splitlines() if line.strip().startswith(f"{device}:"))
        new = line
        for key, value in values.items():
            new = re.sub(rf"{key}: [0-9.]+", f"{key}: {value}", new)
        changed = changed.replace(line, new)
    return sizes_file(tmp_path, text.replace(block, changed))


# Matched pairs
@pytest.mark.parametrize("point", POINTS)
def test_each_pair_is_a_mirror_image(drawn, point):
    regions, width, _ = flat(drawn[point])
    mirror = db.Trans(db.Trans.M90, width, 0)
    for name, region in regions.items():
        if name.endswith(".pin"):
            continue
        print(f"mirror: {point} {name}")
        assert (region ^ region.transformed(mirror)).is_empty(), f"{name} differs from its mirror image"


@pytest.mark.parametrize("point", POINTS)
def test_current_runs_along_the_bit_lines(drawn, point):
    regions, width, _ = flat(drawn[point])
    diffusion = regions["Activ"] - regions["GatPoly"]
    found = channels(regions)
    assert len(found) == 6
    for channel in found:
        ends = [polygon.bbox() for polygon in diffusion.interacting(db.Region(channel)).each()]
        print(f"current: {point} gate {channel} between {', '.join(str(end) for end in ends)}")
        assert sorted((end.bottom >= channel.top, end.top <= channel.bottom) for end in ends) == \
            [(False, True), (True, False)]
        assert all(end.left == channel.left and end.right == channel.right for end in ends)

    # Each twin stands where the mirror puts it, so its source lies on the same side
    for left, right in zip(found[::2], found[1::2]):
        assert right == left.transformed(db.Trans(db.Trans.M90, width, 0))


@pytest.mark.parametrize("point", POINTS)
def test_devices_follow_their_sizes(drawn, point):
    regions, _, dbu = flat(drawn[point])
    loaded = sizes.load(POINTS[point])["bl_column"]
    found = channels(regions)
    for channel, device in zip(found, ("MP1", "MP2", "MP3", "MP4", "MN1", "MN2")):
        size = loaded[device]
        print(f"size: {point} {device} {channel.width() * dbu:.3f}/{channel.height() * dbu:.3f} um")
        assert channel.width() * dbu == pytest.approx(size["w_um"], abs=1e-6)
        assert channel.height() * dbu == pytest.approx(size["l_um"], abs=1e-6)


# Fill
@pytest.mark.parametrize("point", POINTS)
def test_fill_is_blocked_over_the_matched_rows(drawn, point):
    regions, _, _ = flat(drawn[point])
    found = channels(regions)
    poly_block, active_block = regions["GatPoly.nofill"], regions["Activ.nofill"]
    print(f"fill: {point} {poly_block.count()} GatPoly.nofill and {active_block.count()} Activ.nofill shapes")
    for channel in found:
        assert (db.Region(channel) - poly_block).is_empty()
    for layer in ("Activ", "GatPoly", "Cont"):
        assert (active_block & regions[layer]).is_empty(), f"Activ.nofill overlaps {layer}"
    devices = regions["Activ"].interacting(regions["GatPoly"])
    assert active_block.interacting(devices).count() > 0
    assert devices.not_interacting(active_block).is_empty()


# Sizes that the layout refuses
def test_fingers_are_refused(tmp_path):
    path = resized(tmp_path, {"MP1": {"fingers": 2}, "MP2": {"fingers": 2}})
    gds = tmp_path / "out" / "bl_column.gds"
    result = draw(path, gds)
    print(f"layout: {result.stderr.strip()}")
    assert result.returncode == 2
    assert "efuse_otp_4x8.sizes.yaml: bl_column MP1 must have one finger in this layout" in result.stderr
    assert not gds.parent.exists()


def test_widest_devices_are_drawn(tmp_path):
    path = resized(tmp_path, {device: {"w_um": WIDEST} for device in bl_column.DEVICES})
    gds = tmp_path / "bl_column.gds"
    result = draw(path, gds)
    print(f"layout: {result.stdout.strip()}")
    assert result.returncode == 0, result.stderr
    regions, _, dbu = flat(gds)
    assert [channel.width() * dbu for channel in channels(regions)] == pytest.approx([WIDEST] * 6, abs=1e-6)


@pytest.mark.parametrize("pair", bl_column.PAIRS)
def test_device_past_the_pitch_is_refused(pair, tmp_path):
    wider = WIDEST + 0.005
    path = resized(tmp_path, {device: {"w_um": wider} for device in pair})
    gds = tmp_path / "out" / "bl_column.gds"
    result = draw(path, gds)
    print(f"layout: {result.stderr.strip()}")
    assert result.returncode == 2
    assert (f"bl_column {pair[0]} is {wider:g} um wide, but the bit cell's pitch of 20.6 um leaves room for "
            f"{WIDEST:g} um") in result.stderr
    assert not gds.parent.exists()
