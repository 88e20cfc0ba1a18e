# Review case study

import argparse
import hashlib
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from khufusesizer import spec as specification  # noqa: E402
from khufusesizer.benches.links import replace_link  # noqa: E402
from khufusesizer.benches.runner import report, simulate  # noqa: E402
from khufusesizer.output import read_text  # noqa: E402

HERE = Path(__file__).resolve().parent

# Bit cell netlists with links replaced by resistors, by net
CELLS = {
    "efuse_bitcell_bl50.spice": (("N", "50"),),
    "efuse_bitcell_bl200.spice": (("N", "200"),),
    "efuse_bitcell_bl2k_blb200.spice": (("N", "2k"), ("NB", "200")),
}

# Case, deck, corners and figures of each run
CASES = (
    ("rc1", "read_after_blown", ("tt", "fast"),
     ("peak_link_current_bl_vdd_no_load_ua", "peak_link_current_bl_vdd_load_ua", "peak_link_current_bl_0v_ua",
      "steady_link_current_ua")),
    ("rc3", "program_against_wwl", ("tt",), ("link_current_wwl_vio_ma", "wwl_at_10ma_v", "wwl_at_1ma_v")),
    ("rc4", "recovery_wwl_high", ("tt",), ("dv_wwl_vio_mv", "bl_wwl_vio_mv", "dv_wwl_0v_mv", "bl_wwl_0v_mv")),
)


def cells(netlist):
    """Rewritten bit cell netlists by file name."""
    text = read_text(netlist, "bit cell netlist")
    print(f"netlist {hashlib.sha256(text.encode()).hexdigest()[:16]}")
    found = {}
    for name, rewrites in CELLS.items():
        rewritten = text
        for net, value in rewrites:
            rewritten = replace_link(rewritten, net, value, netlist)
        found[name] = rewritten
    return found


def study(spec_path, netlist):
    """Run every case at its corners and return its figures in order."""
    loaded = specification.load(spec_path)
    files = cells(netlist)

    # Run each deck at each corner of its case
    results = []
    with tempfile.TemporaryDirectory(prefix="review_cases.") as temporary:
        for case, name, corner_names, figure_names in CASES:
            deck = HERE / f"{name}.spice"
            body = read_text(deck, "deck")
            for corner_name in corner_names:
                corner = loaded.corner(corner_name, f"case {case}")
                print(f"running {name} at {corner.name}")
                found = simulate(corner, body, Path(temporary) / f"{name}_{corner.name}",
                                 f"Review case {case}, {name} at the {corner.name} corner",
                                 expected=figure_names, files=files, source=deck)
                results += [(f"{case}.{corner.name}.{figure}", found[figure]) for figure in figure_names]
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Review cases simulated on the bit cell netlist.")
    parser.add_argument("--spec", default=str(ROOT / "spec" / "efuse_otp_4x8.yaml"))
    parser.add_argument("--netlist", default=str(ROOT / "netlists" / "efuse_bitcell.spice"))
    options = parser.parse_args(arguments)
    return report("review case study", lambda: study(Path(options.spec), Path(options.netlist)))


if __name__ == "__main__":
    sys.exit(main())
