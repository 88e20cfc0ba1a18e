# Odd value probes of the input readers

import copy
import math
import traceback
from pathlib import Path

import pytest
import yaml

from khufusesizer.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "efuse_otp_4x8.yaml"
SIZES = ROOT / "sizing" / "efuse_otp_4x8.sizes.yaml"
PACKAGE = ROOT / "khufusesizer"

# Odd values, in the order they are put in
VALUES = [
    ("list", ["nokit", 2]),
    ("mapping", {"nokit": 2}),
    ("null", None),
    ("true", True),
    ("word", "nokit"),
    ("number", 7),
    ("negative", -1),
    ("zero", 0),
    ("nan", math.nan),
    ("inf", math.inf),
    ("huge", 2**40),
    ("empty-string", ""),
    ("empty-list", []),
]
NUMBER_ONLY = ("negative", "zero", "nan", "inf", "huge")


class ListKey(tuple):
    """A list that is written as a mapping key."""


# Entries added to a mapping, keyed by something other than a word
KEYS = [
    ("key-list", ListKey(("nokit", 2))),
    ("key-number", 7),
    ("key-null", None),
    ("key-true", True),
]

# Each probe parses a whole specification (about 10 ms in the pure Python YAML parser, and the sizes
# reader parses the specification as well), so the full product of the 369 nodes of both files by every
# value, about 3500 probes, would run for most of a minute. A fixed subset of 287 probes is run instead.
# Only the nodes listed in PROBED are probed, one for each kind of reader check (mapping, list, word,
# choice, flag, whole number, positive number, signed number, span, fraction, device size), and their
# siblings that go through the same check are left out. A node is given every value except the one of
# its own kind, and the number-only values (negative, zero, NaN, infinity, 2**40) go to number leaves
# only. The entries with list, number, null and true keys are added to the mappings in KEYED only,
# because the YAML loader meets such a key before any reader does.
PROBED = {
    "spec": (
        "root", "name", "kit", "rows", "supplies.vdd", "read_device",
        "corners", "corners.tt", "corners.tt.name",
        "limits.rsense_normal.max", "limits.rsense_normal.corners", "limits.rsense_normal.corners[0]",
        "limits.sense_margin.samples", "limits.area.stretch",
        "sizer.bounds", "sizer.bounds.read_timer_taps", "sizer.bounds.read_timer_taps.min",
        "sizer.bounds.program_nmos_w_um.max", "sizer.guard_band", "sizer.guard_band.rsense_normal",
    ),
    "sizes": (
        "root", "made_by", "spec", "cells", "cells.efuse_bitcell", "cells.efuse_bitcell.MN1",
        "cells.efuse_bitcell.MN1.model", "cells.efuse_bitcell.MN1.w_um", "cells.efuse_bitcell.MN1.fingers",
        "cells.efuse_bitcell.R1.w_um",
    ),
}
KEYED = {
    "spec": ("root", "corners.tt"),
    "sizes": ("root", "cells.efuse_bitcell.MN1"),
}


class Dumper(yaml.CSafeDumper if yaml.__with_libyaml__ else yaml.SafeDumper):
    """Safe YAML writer that also writes list keys."""


Dumper.add_representer(ListKey, lambda dumper, key: dumper.represent_list(list(key)))


def walk(node, path=(), label=""):
    """Yield (path, label, node) for a node and every node below it, parents first."""
    yield path, label or "root", node
    if isinstance(node, dict):
        for key, child in node.items():
            yield from walk(child, path + (key,), f"{label}.{key}" if label else str(key))
    elif isinstance(node, list):
        for index, child in enumerate(node):
            name = child.get("name") if isinstance(child, dict) else None
            step = f".{name}" if isinstance(name, str) else f"[{index}]"
            yield from walk(child, path + (index,), label + step)


def kind(node):
    if isinstance(node, bool):
        return "true"
    if isinstance(node, (int, float)):
        return "number"
    if isinstance(node, str):
        return "word"
    return "container"


def probes(name, original):
    """Yield (id, path, value, added) for every probe of one file."""
    for path, label, node in walk(original):
        if label not in PROBED[name]:
            continue
        for value_name, value in VALUES:
            if value_name == kind(node) or (value_name in NUMBER_ONLY and kind(node) != "number"):
                continue
            yield f"{name}-{label}-{value_name}", path, value, False
        if label in KEYED[name]:
            for key_name, key in KEYS:
                yield f"{name}-{label}-{key_name}", path, key, True


def changed(original, path, value, added):
    """Return a copy of a document with one node replaced, or one entry added to a mapping."""
    document = copy.deepcopy(original)
    if not path and not added:
        return copy.deepcopy(value)
    parent = document
    for step in path if added else path[:-1]:
        parent = parent[step]
    if added:
        parent[value] = 1
    else:
        parent[path[-1]] = copy.deepcopy(value)
    return document


def originals():
    spec = yaml.safe_load(SPEC.read_text())
    sizes = yaml.safe_load(SIZES.read_text())
    sizes["spec"] = str(SPEC)
    return {"spec": spec, "sizes": sizes}


DOCUMENTS = originals()
FILES = {"spec": SPEC.name, "sizes": SIZES.name}
PROBES = [(name, *probe) for name in ("spec", "sizes") for probe in probes(name, DOCUMENTS[name])]


def where(error):
    """Name the deepest frame in the package, and the raising frame when it lies outside."""
    frames = traceback.extract_tb(error.__traceback__)
    inside = [frame for frame in frames if Path(frame.filename).resolve().is_relative_to(PACKAGE)]
    places = dict.fromkeys((frame.filename, frame.lineno, frame.name) for frame in inside[-1:] + frames[-1:])
    text = []
    for filename, line, function in places:
        shown = Path(filename).resolve()
        shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
        text.append(f"{shown} line {line} in {function}")
    return ", raised in ".join(text)


# Check that the listed nodes are still in the files
@pytest.mark.parametrize("name", sorted(PROBED))
def test_listed_nodes_exist(name):
    labels = {label for _, label, _ in walk(DOCUMENTS[name])}
    print(f"{name}: {len(labels)} nodes, {len(PROBED[name])} probed, "
          f"{sum(1 for probe in PROBES if probe[0] == name)} probes")
    assert [label for label in PROBED[name] + KEYED[name] if label not in labels] == []


# Put one odd value into one node
@pytest.mark.parametrize("name, path, value, added", [(probe[0], *probe[2:]) for probe in PROBES],
                         ids=[probe[1] for probe in PROBES])
def test_probe(tmp_path, capsys, request, name, path, value, added):
    print(f"probe: {request.node.callspec.id}")

    # Write the changed file
    target = tmp_path / FILES[name]
    target.write_text(yaml.dump(changed(DOCUMENTS[name], path, value, added), Dumper=Dumper, sort_keys=False))
    out = tmp_path / "netlists"
    argv = ["spec", str(target)] if name == "spec" else ["netlists", str(target), "--out", str(out)]

    # Run the command in process
    try:
        code = main(argv)
    except Exception as error:
        pytest.fail(f"{type(error).__name__} at {where(error)}: {error}", pytrace=False)
    captured = capsys.readouterr()
    print(captured.out + captured.err, end="")

    # Check the outcome
    assert code in (0, 2), f"exit code {code}"
    if code == 2:
        assert captured.err.startswith("error: "), captured.err
        assert str(target) in captured.err, captured.err
        assert sorted(item.name for item in tmp_path.iterdir()) == [target.name], "output was left behind"
    elif name == "sizes":
        assert (out / "efuse_bitcell.spice").is_file(), "exit 0 without a netlist"
