# Sizing budget study

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from khufusesizer import spec as specification  # noqa: E402
from khufusesizer.benches.runner import report, simulate  # noqa: E402
from khufusesizer.output import read_text  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNER = "slow"
DECKS = {"on_resistance": ("mn1_on_ohm", "pd_pmos_on_ohm")}


def study(spec_path):
    """Run each deck at the slow corner and return its figures in order."""
    corner = specification.load(spec_path).corner(CORNER, "the budget")

    # Run each deck
    results = []
    with tempfile.TemporaryDirectory(prefix="sizing_budget.") as temporary:
        for name, figure_names in DECKS.items():
            deck = HERE / f"{name}.spice"
            body = read_text(deck, "deck")
            print(f"running {name} at {corner.name}")
            found = simulate(corner, body, Path(temporary) / name, f"Sizing budget, {name} at the {corner.name} corner",
                             expected=figure_names, source=deck)
            results += [(figure, found[figure]) for figure in figure_names]
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="On-resistance of the program path devices at the slow corner.")
    parser.add_argument("--spec", default=str(ROOT / "spec" / "efuse_otp_4x8.yaml"))
    options = parser.parse_args(arguments)
    return report("sizing budget study", lambda: study(Path(options.spec)))


if __name__ == "__main__":
    sys.exit(main())
