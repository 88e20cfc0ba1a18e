# Read path bench tests

import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from khufusesizer import spec
from khufusesizer.benches import column as bench
from khufusesizer.benches import read, runner, search, sense
from khufusesizer.benches.links import on_net
from khufusesizer.benches.netlists import flatten
from khufusesizer.benches.runner import BenchError
from khufusesizer.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "read_path"
PARTS = ("efuse_bitcell", "bl_column", "sa_dff", "efuse_column_4")


def corners():
    return {corner.name: corner for corner in spec.load(ROOT / "spec" / "efuse_otp_4x8.yaml").corners}


@pytest.fixture
def column_netlist(tmp_path):
    """The committed netlists of efuse_column_4 and its parts in one file, as signoff hands them to a bench."""
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "netlists" / f"{name}.spice").read_text() for name in PARTS))
    return path


# Flattening
def test_flat_column_names_nets_by_instance(column_netlist):
    ports, lines = flatten(column_netlist.read_text(), "efuse_column_4", column_netlist)
    print(f"flat column: {len(lines)} elements")
    assert ports[:2] == ["PD", "PDb"] and ports[-2:] == ["VDD", "VSS"]
    assert len(lines) == 4 * 6 + 6 + 19
    assert "XXrow3_MN2 BL RWL[3] Xrow3_N VSS sg13_lv_nmos w=1u l=0.13u ng=1" in lines
    assert "XXsense_MP2 Xsense_P BL Xsense_TAIL VDD sg13_lv_pmos w=2u l=0.5u ng=1" in lines


def test_column_links_become_parameters(column_netlist):
    column = bench.load(column_netlist)
    print(f"links: {column.links}")
    assert column.name == "efuse_column_4" and column.rows == 4 and column.schematic
    assert column.links["rbl3"] == ("PD", "Xrow3_N") and column.links["rblb0"] == ("PDb", "Xrow0_NB")
    assert len(column.links) == 8
    assert not any("rsil" in line for line in column.lines)


@pytest.mark.parametrize("text, words", [
    (".subckt top A\nXa A B leaf\n.ends top\n", "holds no subcircuit efuse_column_4"),
    (".subckt efuse_column_4 A\nXa A leaf\n.ends\n.subckt leaf A B\n.ends leaf\n",
     "line 2: Xa gives 1 nodes to leaf, which has 2 ports"),
    (".subckt efuse_column_4 A\nXa A leaf w=1\n.ends\n.subckt leaf A\n.ends leaf\n",
     "line 2: Xa gives parameters to the own subcircuit leaf"),
    (".subckt efuse_column_4 A\nV1 A 0 1\n.ends\n",
     "line 2: element V1 is of a kind that the benches do not flatten (X, R and C)"),
    (".subckt efuse_column_4 A\nXa A efuse_column_4\n.ends\n", "subcircuit efuse_column_4 instantiates itself"),
    (".subckt efuse_column_4 A\nR1 A 0 1\n", "subcircuit efuse_column_4 has no .ends"),
    ("R1 A 0 1\n.ends\n", "line 2: .ends without .subckt"),
], ids=["no_top", "node_count", "parameters", "source", "recursion", "no_ends", "stray_ends"])
def test_bad_netlist_is_refused(tmp_path, text, words):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(BenchError) as caught:
        flatten(text, "efuse_column_4", path)
    print(caught.value)
    assert str(caught.value) == f"{path}: {words}"


@pytest.mark.parametrize("name, count", [("two_links_column", 2), ("no_link_column", 0)])
def test_column_rewrite_needs_one_link(name, count):
    path = CASES / f"{name}.spice"
    with pytest.raises(BenchError) as caught:
        bench.load(path)
    print(caught.value)
    assert str(caught.value) == f"{path}: {count} rsil instances have a terminal on net Xrow0_N, expected 1"


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(InputError) as caught:
        bench.load(tmp_path / "absent.spice")
    print(caught.value)
    assert str(caught.value) == f"{tmp_path / 'absent.spice'}: the column netlist is missing"


def test_command_with_missing_netlist_exits_2(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib cornerMOSlv.lib mos_tt\n")
    for key, setting in {"SIGNOFF_NETLIST": str(tmp_path / "absent.spice"), "SIGNOFF_HEADER": str(header),
                         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_SEED": "1"}.items():
        monkeypatch.setenv(key, setting)
    assert read.main() == 2 and sense.main() == 2
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert captured.out == ""
    assert captured.err == f"error: {tmp_path / 'absent.spice'}: the column netlist is missing\n" * 2


# A rewritten link measures its value between its terminals
def link_ohms(column, ohm, folder):
    """The rewritten rbl3 between its two terminals, from an operating point with 1 mA forced through it."""
    minus, plus = sorted(column.links["rbl3"], key=lambda node: on_net(node, "PD"))
    header = runner.header(corners()["tt"], "* tt")
    control = ["op", f"let link = (v({minus}) - v({plus})) / 1e-3", f'echo "{search.RESULT}link_ohm = $&link"']

    # Drive 1 mA into the N side and hold the PD side, which the other rows' links and the pull-down also reach
    text = bench.deck("rewritten link", header, column, {"rbl3": ohm}, control)
    text = text.replace(".control", f"Iforce 0 {minus} 1m\nVhold {plus} 0 0\n.control", 1)
    found = runner.run(text, folder, ["link_ohm"], prefix=search.RESULT)
    print(f"link set to {ohm:g} ohm measures {found['link_ohm']:.4f} ohm from {plus} to {minus}")
    return found["link_ohm"]


@pytest.mark.parametrize("ohm", [50.0, 2000.0])
def test_rewritten_link_measures_its_value(column_netlist, tmp_path, ohm, installed_kit):
    column = bench.load(column_netlist)
    assert column.heads == 0
    assert link_ohms(column, ohm, tmp_path / "link") == pytest.approx(ohm, rel=0.01)


def test_postsim_links_are_set_below_their_heads(installed_kit):
    column = bench.load(CASES / "postsim_column.spice")
    resistors = [line for line in column.lines if "rbl3" in line]
    print(f"postsim column: {column.heads:g} ohm of heads, {resistors}")
    assert column.heads == pytest.approx(2 * installed_kit.contacts["pc"])
    assert column.links["rbl3"] == ("Xrow3_PD__t0", "Xrow3_N__t0")
    assert resistors == ["RXrow3_R1 Xrow3_PD__t0 link_rbl3 {rbl3-30}", "Vlink_rbl3 link_rbl3 Xrow3_N__t0 0"]


@pytest.mark.parametrize("ohm", [50.0, 2000.0])
def test_extracted_link_measures_its_value(extracted_column, tmp_path, ohm, installed_kit):
    column = bench.load(extracted_column)
    print(f"extracted column: {column.heads:g} ohm of head contacts outside each link")
    assert not column.schematic

    # With wiring resistance extracted, each terminal's own wiring resistor holds its head contact
    if column.heads:
        contact = installed_kit.contacts["pc"]
        assert column.heads == pytest.approx(2 * contact)
        for terminal in column.links["rbl3"]:
            wiring = [float(line.split()[3]) for line in column.lines if line.startswith("R") and
                      terminal in line.split()[1:3] and "{" not in line]
            print(f"extracted column: wiring at {terminal} {wiring} ohm")
            assert len(wiring) == 1 and wiring[0] >= contact
    assert link_ohms(column, ohm, tmp_path / "link") + column.heads == pytest.approx(ohm, rel=0.01)


# Parallel fingers merged: the same read on the extracted column, merged and as Magic wrote it
MERGE_TOLERANCE_V = 1e-4


def test_merged_fingers_read_alike(extracted_column, tmp_path, installed_kit):
    corner = corners()["slow"]
    header = runner.header(corner, "* slow")
    found = {}
    for merge in (True, False):
        column = bench.load(extracted_column, merge=merge)
        devices = sum(1 for line in column.lines if line.split()[0][0] in "xX")
        name, values, _ = next(run for run in read.fixed_runs(column) if run[0] == "errors_1")
        control = [*search.run(values, 1, read.sense_time() + 0.5, read.SEARCH_STEP_NS)]
        for node in ("BL", "BLb"):
            control += [f"meas tran {node}_v find v({node}) at={runner.number(read.sense_time())}n",
                        f'echo "{search.RESULT}{node}_v = $&{node}_v"']
        text = bench.deck("merged fingers", header, column, {}, control)
        found[merge] = runner.run(text, tmp_path / f"merge_{merge}", ["BL_v", "BLb_v"], prefix=search.RESULT)
        print(f"{'merged' if merge else 'as extracted'}: {devices} devices, BL {found[merge]['BL_v']:.6f} V, "
              f"BLb {found[merge]['BLb_v']:.6f} V")
    for node in ("BL_v", "BLb_v"):
        assert abs(found[True][node] - found[False][node]) <= MERGE_TOLERANCE_V


# With wiring resistance extracted, the intact link carries the same current as on the capacitance-only extraction
RC_AGREEMENT = 0.01


def rc_configuration(folder):
    """A copy of signoff/efuse_otp.toml in folder in which efuse_column_4 is extracted with resistance.

    The include of the locked limits stays as it is, because signoff reads it from the project's root.
    """
    source = ROOT / "signoff" / "efuse_otp.toml"
    text = source.read_text()
    blocks = text.split("\n[[")
    entries = [index for index, block in enumerate(blocks)
               if block.startswith("cell]]") and '\nname = "efuse_column_4"\n' in block]
    assert len(entries) == 1, f"{source}: {len(entries)} [[cell]] entries name efuse_column_4, expected 1"
    block = blocks[entries[0]]
    assert block.count('\nparasitics = "c"\n') == 1, f"{source}: efuse_column_4 has no parasitics = \"c\""
    blocks[entries[0]] = block.replace('\nparasitics = "c"\n', '\nparasitics = "rc"\n')
    copy = Path(folder) / "efuse_otp.toml"
    copy.write_text("\n[[".join(blocks))

    # Nothing else differs
    original, changed = tomllib.loads(text), tomllib.loads(copy.read_text())
    cell = next(entry for entry in changed["cell"] if entry["name"] == "efuse_column_4")
    assert cell["parasitics"] == "rc"
    cell["parasitics"] = "c"
    assert changed == original
    return copy


def extract_column(configuration, folder):
    """The Magic netlist of efuse_column_4 by signoff extract, written to folder with its logs beside it."""
    command = ["signoff", "extract", str(configuration), "efuse_column_4", "--out", str(folder / "logs"),
               "--to", str(folder)]
    print(f"read path: {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "efuse_column_4.spice"


def test_rc_extraction_reads_the_same_peak_link_current(tmp_path, installed_kit, build_lock):
    with build_lock():
        print("read path: make gds")
        result = subprocess.run(["make", "--no-print-directory", "gds"], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        netlists = {"c": extract_column(ROOT / "signoff" / "efuse_otp.toml", tmp_path / "c"),
                    "rc": extract_column(rc_configuration(tmp_path), tmp_path / "rc")}
    assert bench.load(netlists["c"]).heads == 0
    assert bench.load(netlists["rc"]).heads == pytest.approx(2 * installed_kit.contacts["pc"])

    # Peak runs of the read bench at fast on the c extraction, then the run that peaks on the rc extraction too.
    # Only that run is repeated, because the rc column keeps every finger and runs about four times slower.
    corner = corners()["fast"]
    header = runner.header(corner, "* fast")

    def peaks(kind, names):
        print(f"read path: {', '.join(names)} at fast on the {kind} extraction")
        column = bench.load(netlists[kind])
        control = read.fixed_control(column, 0, names)
        text = bench.deck(f"peak runs on the {kind} extraction", header, column, {}, control)
        expected = [f"{name}.{link}_ua" for name in names for link in column.links]
        found = runner.run(text, tmp_path / f"peak_{kind}", expected, prefix=search.RESULT)
        return {name: max(found[f"{name}.{link}_ua"] for link in column.links) for name in names}

    runs = [name for name, _, _ in read.fixed_runs(bench.load(netlists["c"])) if name.startswith("peak_")]
    on_c = peaks("c", runs)
    worst = max(on_c, key=on_c.get)
    on_rc = peaks("rc", [worst])
    difference = (on_rc[worst] - on_c[worst]) / on_c[worst]
    print(f"read path: peak link current at fast in {worst}: {on_c[worst]:.2f} uA on c, {on_rc[worst]:.2f} uA on rc, "
          f"{100 * difference:+.2f}%")
    assert abs(difference) <= RC_AGREEMENT


# Bisection in ngspice
@pytest.mark.parametrize("low, high, place", [(50, 1e5, search.INSIDE), (111.2, 1e5, search.BELOW),
                                              (50, 111.0, search.ABOVE)])
def test_bisection_finds_divider(tmp_path, low, high, place, installed_kit):
    lines = [*search.declare(), *search.bisection("divider_ohm", "rlow", low, high, 14, {}, 7, 2, 0.1,
                                                    ["meas tran vout find v(out) at=2n"], "vout", 0.1)]
    text = "divider bisection\n" + (CASES / "divider.spice").read_text() + ".control\n" + "\n".join(lines) + \
        "\n.endc\n.end\n"
    found = runner.run(text, tmp_path / "divider", ["divider_ohm", "divider_ohm_place"], prefix=search.RESULT)
    print(f"range {low:g} to {high:g}: answer {found['divider_ohm']:.3f} ohm, place {found['divider_ohm_place']:g}")
    assert found["divider_ohm_place"] == place
    if place == search.INSIDE:
        assert search.answer(found, "divider_ohm", low, high) == pytest.approx(1000 / 9, rel=1e-3)
    else:
        with pytest.raises(BenchError) as caught:
            search.answer(found, "divider_ohm", low, high, " ohm")
        print(caught.value)
        assert ("above" if place == search.ABOVE else "below") in str(caught.value)


def test_falling_measure_is_refused():
    with pytest.raises(BenchError) as caught:
        search.answer({"x": 5.0, "x_place": 2.0}, "x", 1, 10)
    print(caught.value)
    assert "falls as the parameter rises" in str(caught.value)


@pytest.mark.parametrize("values, side", [({"bl": 1400.0, "blb": 1300.0}, "bl"),
                                          ({"bl": 1300.0, "blb": 1400.0}, "blb")])
def test_larger_side_is_kept(values, side):
    assert search.larger(values) == (side, 1400.0)


# Sides of the sensing resistance
@pytest.mark.parametrize("bl, blb, percent", [(1500.0, 1400.0, 6.8966), (1400.0, 1500.0, -6.8966),
                                              (1500.0, 1500.0, 0.0)])
def test_side_difference_follows_the_blown_side(column_netlist, bl, blb, percent):
    column = bench.load(column_netlist)
    found = {name: 0.0 for name in read.expected(column)}
    for mode, scale in (("normal", 1.0), ("test", 6.0)):
        found[f"rsense_{mode}_bl_ohm"], found[f"rsense_{mode}_blb_ohm"] = scale * bl, scale * blb
    results = read.figures(column, found, 1.2)
    print(f"BL blown {bl:g} ohm, BLb blown {blb:g} ohm: normal {results['rsense_normal_side_pct']:.4f} %, "
          f"test {results['rsense_test_side_pct']:.4f} %, rsense_normal {results['rsense_normal_ohm']:g} ohm")
    assert results["rsense_normal_side_pct"] == pytest.approx(percent, abs=1e-4)
    assert results["rsense_test_side_pct"] == pytest.approx(percent, abs=1e-4)
    assert results["rsense_normal_ohm"] == max(bl, blb)


# A BL load 0.1 um wider than BLb's pulls BL up harder, so BL blown reaches 100 mV at a lower resistance
def test_side_difference_sees_a_wider_bl_load(column_netlist, tmp_path, installed_kit):
    corner = corners()["tt"]
    text = column_netlist.read_text()
    balanced = "XMP1 BL LOADb_NORMAL VDD VDD sg13_lv_pmos w=1.7u l=0.5u ng=1"
    assert text.count(balanced) == 1

    def searched(name, line):
        netlist = tmp_path / f"{name}.spice"
        netlist.write_text(text.replace(balanced, line))
        column = bench.load(netlist)
        control = [*search.declare(), *read.search_control(column, 1, modes=("normal",))]
        deck = bench.deck(f"normal searches on the {name} column", runner.header(corner, "* tt"), column, {}, control)
        labels = [f"rsense_normal_{side}_ohm" for side in read.SIDES]
        answers = runner.run(deck, tmp_path / name, [*labels, *(f"{label}_place" for label in labels)],
                             prefix=search.RESULT)
        sides = {side: search.answer(answers, f"rsense_normal_{side}_ohm", *read.RANGE_OHM) for side in read.SIDES}
        difference = read.side_difference(sides)
        print(f"{name} column at tt: BL blown {sides['bl']:.2f} ohm, BLb blown {sides['blb']:.2f} ohm, "
              f"side difference {difference:+.3f} %")
        return difference

    # Search both columns at once, each ngspice process on one thread
    columns = {"balanced": balanced, "wider": balanced.replace("w=1.7u", "w=1.8u")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(columns, pool.map(searched, columns, columns.values())))
    assert abs(found["balanced"]) < 0.1
    assert found["wider"] < -1.0


def test_side_difference_needs_both_sides():
    with pytest.raises(KeyError):
        read.side_difference({"bl": 1500.0})


def test_empty_range_is_refused():
    with pytest.raises(BenchError):
        search.bisection("x", "r", 10, 10, 4, {}, 1, 1, 0.1, [], "v", 0.1)
    with pytest.raises(BenchError):
        search.bisection("x", "r", 0, 10, 4, {}, 1, 1, 0.1, [], "v", 0.1)


# Figures echoed by a deck
@pytest.mark.parametrize("name, words", [
    ("doubled", "line 3: figure a_ohm is printed twice"),
    ("garbled", "line 1: figure a_ohm reads '1e3x', which is not a number"),
    ("missing", "figure a_ohm is missing"),
    ("nan", "line 1: figure a_ohm is nan, not a finite number"),
])
def test_bad_results_fail(name, words):
    path = CASES / f"{name}_results.txt"
    with pytest.raises(BenchError) as caught:
        runner.figures(path.read_text(), path, ("a_ohm",), prefix=search.RESULT)
    print(caught.value)
    assert str(caught.value) == f"{path}: {words}"


def test_results_leave_out_measure_lines():
    path = CASES / "missing_results.txt"
    found = runner.figures(path.read_text(), path, ("b_ohm",), prefix=search.RESULT)
    assert found == {"b_ohm": 5.0}


# Command inputs
@pytest.mark.parametrize("name, value, words", [
    ("SIGNOFF_NETLIST", None, "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_SEED", "x1", "SIGNOFF_SEED is 'x1', not a whole number"),
    ("SIGNOFF_VDD", "1.2V", "SIGNOFF_VDD is '1.2V', not a number"),
])
def test_bad_environment_is_refused(monkeypatch, tmp_path, name, value, words):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib cornerMOSlv.lib mos_tt\n")
    for key, setting in {"SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_HEADER": str(header),
                         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_SEED": "1"}.items():
        monkeypatch.setenv(key, setting)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(BenchError) as caught:
        bench.inputs()
    print(caught.value)
    assert words in str(caught.value)


def test_header_without_libraries_is_refused(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    for key, setting in {"SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_HEADER": str(header),
                         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(key, setting)
    with pytest.raises(BenchError) as caught:
        bench.inputs()
    assert str(caught.value) == f"{header}: holds no .lib line, so it is no corner header"


# One mismatch sample, searched twice
def test_sample_repeats_and_flips_at_its_offset(column_netlist, tmp_path, installed_kit):
    corner = corners()["tt"]
    seed = 5
    header = runner.header(corner, "* tt", mismatch=True, seed=seed)

    def searched(name):
        return sense.measure(column_netlist, header, tmp_path / name, corner.vdd, seed)

    def decided(after):
        return sense.decisions(column_netlist, header, tmp_path / f"flip_{after}", corner.vdd, seed,
                               first["common_mode_v"], [offset - 1e-3, offset + 1e-3], after)

    # Run the two searches at once, then the two decisions, each ngspice process on one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        first, second = pool.map(searched, ("first", "second"))
        print(f"seed {seed}: offset {first['offset_mv']:.3f} mV, then {second['offset_mv']:.3f} mV; "
              f"hysteresis {first['hysteresis_mv']:.3f} mV")
        assert first == second
        offset = first["offset_mv"] / 1000
        decisions = list(pool.map(decided, (0, 1)))
    for after, (below, above) in zip((0, 1), decisions):
        print(f"after a {after}: DOUT {int(below)} at offset less 1 mV, {int(above)} at offset plus 1 mV")
        assert (below, above) == (False, True)


# One-transient search against the bisection, ten seeds at two corners
COMPARED_SEEDS = range(1, 11)


def searched_offsets(results):
    """The offsets after a 0 and after a 1, mV, from a sample's figures."""
    return (results["offset_mv"] - results["hysteresis_mv"] / 2, results["offset_mv"] + results["hysteresis_mv"] / 2)


@pytest.mark.parametrize("name", ["tt", "slow"])
def test_one_transient_search_matches_bisection(column_netlist, tmp_path, name, installed_kit):
    corner = corners()[name]
    step_mv = 1000 * (sense.RANGE_V[1] - sense.RANGE_V[0]) / 2 ** sense.STEPS

    def sample(method, seed):
        header = runner.header(corner, f"* {name}", mismatch=True, seed=seed)
        return method(column_netlist, header, tmp_path / f"{method.__name__}_{seed}", corner.vdd, seed)

    # Run the samples two at a time, each ngspice process on one thread
    jobs = [(method, seed) for seed in COMPARED_SEEDS for method in (sense.measure, sense.measure_by_bisection)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(jobs, pool.map(lambda job: sample(*job), jobs)))
    for seed in COMPARED_SEEDS:
        one = searched_offsets(found[(sense.measure, seed)])
        bisected = searched_offsets(found[(sense.measure_by_bisection, seed)])
        print(f"{name} seed {seed}: one transient {one[0]:.4f} and {one[1]:.4f} mV, "
              f"bisection {bisected[0]:.4f} and {bisected[1]:.4f} mV")
        for after in (0, 1):
            assert abs(one[after] - bisected[after]) <= step_mv + 1e-9, (seed, after)


# A drawn sense flip-flop must keep its two halves alike: with no mismatch, its offset stays within 2 mV
SYSTEMATIC_MV = 2.0


@pytest.mark.parametrize("name", ["tt", "slow", "fast"])
def test_extracted_sense_offset_without_mismatch(extracted_column, tmp_path, name, installed_kit):
    corner = corners()[name]
    found = sense.measure(extracted_column, runner.header(corner, f"* {name}"), tmp_path / "offset", corner.vdd, 0)
    print(f"extracted column at {name}, no mismatch: offset {found['offset_mv']:.3f} mV, "
          f"hysteresis {found['hysteresis_mv']:.3f} mV")
    assert abs(found["offset_mv"]) <= SYSTEMATIC_MV


# How the kit's mismatch sections draw across resets in ngspice
@pytest.mark.parametrize("seed_option, repeated", [(False, False), (True, True)])
def test_mismatch_draw_across_resets(tmp_path, seed_option, repeated, installed_kit):
    header = runner.header(corners()["tt"], "* tt", mismatch=True, seed=11)
    if not seed_option:
        header = header.replace(".option seed=11\n", "")
    control = []
    for index in range(3):
        control += [*(["setseed 11"] if index == 2 else []), "reset", "op", "let difference = i(Va) - i(Vb)",
                    f'echo "{search.RESULT}difference_{index}_a = $&difference"']
    text = "\n".join([header, "Va a 0 1.2", "Vb b 0 1.2", "XMa a a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
                      "XMb b b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1", ".control", *control, ".endc", ".end", ""])
    found = runner.run(text, tmp_path / "draw", [f"difference_{index}_a" for index in range(3)],
                       prefix=search.RESULT)
    draws = [found[f"difference_{index}_a"] for index in range(3)]
    print(f"{'with' if seed_option else 'without'} .option seed: {[f'{draw * 1e6:.3f} uA' for draw in draws]}")
    assert all(draw != 0 for draw in draws)
    assert (draws[0] == draws[1]) is repeated


# Decisions of the one-transient search
def search_found(vdd, levels=None, accumulators=(0.002, 0.003)):
    """Echoed figures of a search in which every decision is 1 except the low ends, each tested at its answer
    but the ends, with figures overridden by 'levels'."""
    found = {}
    for index, (kind, after) in enumerate(sense.cycles()):
        found[f"decision_{index}_v"] = 0.0 if kind == "low" else vdd
        found[f"tested_{index}_v"] = {"high": 0.064, "low": -0.064}.get(kind, accumulators[after])
    found.update({f"accumulator_{value}_v": accumulator for value, accumulator in enumerate(accumulators)})
    found.update(levels or {})
    return found


@pytest.mark.parametrize("levels, words", [
    ({"decision_5_v": 0.31, "tested_5_v": 0.003 + 0.00051}, "decision 5 of the offset search left DOUT at 0.31 V"),
    ({"decision_5_v": 0.89, "tested_5_v": 0.003 - 0.00051}, "decision 5 of the offset search left DOUT at 0.89 V"),
    ({"decision_1_v": 0.6}, "decision 1 of the offset search left DOUT at 0.6 V"),
], ids=["past_distance_above", "past_distance_below", "undecided_end"])
def test_undecided_search_is_refused(levels, words):
    with pytest.raises(BenchError) as caught:
        sense.search_answers(search_found(1.2, levels), 1.2)
    print(caught.value)
    assert words in str(caught.value)


@pytest.mark.parametrize("levels", [{"decision_5_v": 0.31, "tested_5_v": 0.003 + 0.00049},
                                    {"decision_4_v": 0.89, "tested_4_v": 0.002 - 0.00049}],
                         ids=["inside_distance_after_1", "inside_distance_after_0"])
def test_undecided_step_near_the_answer_counts_by_its_side(levels):
    answers = sense.search_answers(search_found(1.2, levels), 1.2)
    print(answers)
    assert answers["offset_after_0_v"] == pytest.approx(0.002) and answers["offset_after_1_v"] == pytest.approx(0.003)


@pytest.mark.parametrize("levels, place", [
    ({}, (search.INSIDE, search.INSIDE)),
    ({"decision_0_v": 0.29}, (search.ABOVE, search.INSIDE)),
    ({"decision_3_v": 0.91}, (search.INSIDE, search.BELOW)),
], ids=["inside", "above_after_0", "below_after_1"])
def test_search_ends_place_the_answer(levels, place):
    answers = sense.search_answers(search_found(1.2, levels), 1.2)
    print(answers)
    assert (answers["offset_after_0_v_place"], answers["offset_after_1_v_place"]) == place
    assert answers["offset_after_0_v"] == pytest.approx(0.002) and answers["offset_after_1_v"] == pytest.approx(0.003)


def test_search_without_decision_is_refused(tmp_path):
    found = search_found(1.2)
    del found["decision_7_v"]
    log = tmp_path / "search.log"
    log.write_text("".join(f"{search.RESULT}{name} = {value:g}\n" for name, value in found.items()))
    with pytest.raises(BenchError) as caught:
        runner.figures(log.read_text(), log, sense.search_names(), prefix=search.RESULT)
    print(caught.value)
    assert str(caught.value) == f"{log}: figure decision_7_v is missing"
