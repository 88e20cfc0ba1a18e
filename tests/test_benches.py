# Bench runner tests

from pathlib import Path

import pytest

from khufusesizer import kit as kit_data
from khufusesizer import spec
from khufusesizer.benches import netlists, runner
from khufusesizer.benches.links import replace_link
from khufusesizer.benches.runner import BenchError
from khufusesizer.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
SPEC = ROOT / "spec" / "efuse_otp_4x8.yaml"
EXPECTED = ("middle_v", "link_ohm")


def corners():
    return {corner.name: corner for corner in spec.load(SPEC).corners}


def library_lines(text):
    return [line for line in text.splitlines() if line.lower().startswith(".lib")]


# Figure parser
def test_figures_from_good_log():
    path = CASES / "good.txt"
    found = runner.figures(path.read_text(), path, EXPECTED)
    print(f"good log: {found}")
    assert found == {"middle_v": 0.6, "link_ohm": 84.7789, "rc1.tt.steady_link_current_ua": 108.484}


@pytest.mark.parametrize("name, expected, words", [
    ("good", EXPECTED + ("rc1.fast.steady_link_current_ua",), "figure rc1.fast.steady_link_current_ua is missing"),
    ("doubled", EXPECTED, "line 15: figure middle_v is printed twice"),
    ("garbled", EXPECTED, "line 15: figure link_ohm reads '84.7x89', which is not a number"),
    ("nan", EXPECTED, "line 15: figure link_ohm is nan, not a finite number"),
])
def test_bad_log_fails(name, expected, words):
    path = CASES / f"{name}.txt"
    with pytest.raises(BenchError) as caught:
        runner.figures(path.read_text(), path, expected)
    print(f"{name}: {caught.value}")
    assert str(caught.value) == f"{path}: {words}"


# Deck header
@pytest.mark.parametrize("name, process, res", [("tt", "mos_tt", "res_typ"), ("slow", "mos_ss", "res_wcs"),
                                                ("fast", "mos_ff", "res_bcs")])
def test_header_holds_each_library_once(name, process, res):
    corner = corners()[name]
    text = runner.header(corner, f"header at {name}")
    print(f"{name}: {library_lines(text)}")
    assert library_lines(text) == [f".lib cornerMOSlv.lib {process}", f".lib cornerMOShv.lib {process}",
                                   f".lib cornerRES.lib {res}"]
    assert text.splitlines()[0] == f"header at {name}"
    assert text.count(".option rshunt=1e12") == 1
    assert f".temp {corner.temp:g}\n" in text
    assert f".param vdd={corner.vdd:g} vio={corner.vio:g}\n" in text
    assert "seed" not in text


def test_header_with_mismatch():
    corner = corners()["fast"]
    text = runner.header(corner, "mismatch at fast", mismatch=True)
    print(f"mismatch: {library_lines(text)}")
    assert library_lines(text) == [".lib cornerMOSlv.lib mos_ff_mismatch", ".lib cornerMOShv.lib mos_ff_mismatch",
                                   ".lib cornerRES.lib res_bcs"]
    assert text.count(f".option seed={runner.SEED}") == 1


def test_deck_ends_once_and_refuses_its_own_corner():
    corner = corners()["tt"]
    body = (CASES / "divider_link.spice").read_text()
    text = runner.deck(corner, body, "divider")
    closed = runner.deck(corner, body + ".end\n", "divider")
    print(f"deck of {len(text.splitlines())} lines")
    assert text == closed
    assert text.count(".end\n") == 1 and text.endswith(".end\n")
    with pytest.raises(BenchError) as caught:
        runner.deck(corner, ".lib cornerRES.lib res_wcs\n" + body, "divider", source="own_corner.spice")
    assert str(caught.value).startswith("own_corner.spice: line 1: '.lib cornerRES.lib res_wcs' is set by")


# Runs through ngspice
def test_divider_and_link_at_tt(tmp_path):
    corner = corners()["tt"]
    found = runner.simulate(corner, (CASES / "divider_link.spice").read_text(), tmp_path / "divider_link",
                            "Divider and link at tt", expected=EXPECTED)

    # Hand calculation of the link from the kit's rsil figures at res_typ
    link = kit_data.load().link
    delta = corner.temp - 27
    hand = (link.sheet["typ"] * 5e-6 / (0.5e-6 + link.width_offset) + 2 * link.head_spec / 0.5e-6) \
        * (1 + link.tc1 * delta + link.tc2 * delta * delta)
    print(f"tt: middle {found['middle_v']} V, link {found['link_ohm']} ohm against {hand:.2f} ohm from the hand calculation")
    assert found["middle_v"] == pytest.approx(corner.vdd / 2, rel=1e-6)
    assert found["link_ohm"] == pytest.approx(hand, rel=0.03)
    assert (tmp_path / "divider_link" / ".spiceinit").read_text().endswith("set num_threads=1\n")


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "unknown_cell" / "unknown_cell.spice"
    with pytest.raises(BenchError) as caught:
        runner.simulate(corners()["tt"], (CASES / "unknown_cell.spice").read_text(), tmp_path / "unknown_cell",
                        "Unknown cell", expected=("supply_v",))
    print(caught.value)
    assert str(caught.value).startswith(f"{deck}: ngspice exited with 1")
    assert "unknown subckt" in str(caught.value)


def test_time_out_fails(tmp_path):
    deck = tmp_path / "endless" / "endless.spice"
    with pytest.raises(BenchError) as caught:
        runner.simulate(corners()["tt"], (CASES / "endless.spice").read_text(), tmp_path / "endless", "Endless",
                        expected=("last_v",), timeout=1)
    print(caught.value)
    assert str(caught.value) == f"{deck}: ngspice did not finish within 1 s"


def test_run_folder_is_not_reused(tmp_path):
    folder = tmp_path / "taken"
    folder.mkdir()
    with pytest.raises(BenchError) as caught:
        runner.run("reused\n.end\n", folder)
    print(caught.value)
    assert str(caught.value) == f"{folder}: already exists, and each run needs a folder of its own"


# Link rewrite
def test_rewrite_one_link():
    path = CASES / "cell.spice"
    text = path.read_text()
    single = replace_link(text, "N", "50", path)
    both = replace_link(single, "NB", 200, path)
    print(f"rewritten: {[line for line in both.splitlines() if line.startswith('R')]}")
    assert "RR1 PD N 50" in single.splitlines()
    assert "XR2 PDb NB NWF2 rsil" in single.splitlines()
    assert both.splitlines()[-3:] == ["RR1 PD N 50", "RR2 PDb NB 200", ".ends cell"]
    assert "rsil" not in both


def test_rewrite_finds_pieces_of_a_net():
    path = CASES / "extracted_cell.spice"
    text = replace_link(replace_link(path.read_text(), "N", "20", path), "NB", "170", path)
    rewritten = [line for line in text.splitlines() if line.startswith("R1")]
    print(f"rewritten: {rewritten}")
    assert rewritten == ["R12 n__a_500_1500t0 PD__label2xt0 20", "R14 nb PDb__label3xt0 170"]


@pytest.mark.parametrize("name, net, count", [("cell", "BL", 0), ("two_links", "N", 2)])
def test_rewrite_needs_one_link(name, net, count):
    path = CASES / f"{name}.spice"
    with pytest.raises(BenchError) as caught:
        replace_link(path.read_text(), net, "50", path)
    print(caught.value)
    assert str(caught.value) == f"{path}: {count} rsil instances have a terminal on net {net}, expected 1"


# Study report
def test_report_prints_figures(capsys):
    assert runner.report("demo study", lambda: [("a.b_v", 1.5), ("c_ohm", 84.78)]) == 0
    out = capsys.readouterr().out.splitlines()
    print(f"report: {out}")
    assert out[0].startswith("demo study, ") and out[1:] == ["a.b_v = 1.5", "c_ohm = 84.78"]


@pytest.mark.parametrize("error", [InputError("case.yaml", "is garbled"), BenchError("case.spice", "failed")])
def test_report_refuses_a_failed_study(capsys, error):
    def work():
        raise error

    assert runner.report("demo study", work) == 2
    captured = capsys.readouterr()
    print(f"report: {captured.err.strip()}")
    assert captured.err == f"error: {error}\n" and " = " not in captured.out


# Parallel fingers merged
@pytest.mark.parametrize("lines, merged", [
    (["X1 D G S B sg13_lv_nmos w=1u l=0.13u ad=1p as=2p", "X2 D G S B sg13_lv_nmos w=1u l=0.13u ad=1p as=2p"],
     ["X1 D G S B sg13_lv_nmos w=2e-06 l=0.13u ad=2e-12 as=4e-12 ng=2"]),
    (["X1 D G S B sg13_hv_nmos w=10u l=0.45u ad=3p as=1p pd=4u ps=2u",
      "X2 S G D B sg13_hv_nmos w=10u l=0.45u ad=1p as=3p pd=2u ps=4u"],
     ["X1 D G S B sg13_hv_nmos w=2e-05 l=0.45u ad=6e-12 as=2e-12 pd=8e-06 ps=4e-06 ng=2"]),
    (["X1 D G S B sg13_lv_nmos w=1u l=0.13u", "X2 D G S B sg13_lv_nmos w=1u l=0.5u"],
     ["X1 D G S B sg13_lv_nmos w=1u l=0.13u", "X2 D G S B sg13_lv_nmos w=1u l=0.5u"]),
    (["X1 D G S B sg13_lv_nmos w=1u l=0.13u", "X2 D G S VSS sg13_lv_nmos w=1u l=0.13u"],
     ["X1 D G S B sg13_lv_nmos w=1u l=0.13u", "X2 D G S VSS sg13_lv_nmos w=1u l=0.13u"]),
    (["R1 A B 10", "R2 A B 10", "C1 A 0 1f"], ["R1 A B 10", "R2 A B 10", "C1 A 0 1f"]),
    (["X1 D G S B sg13_lv_pmos w=1u l=0.13u ng=2", "C1 D 0 1f", "X2 D G S B sg13_lv_pmos w=0.5u l=0.13u"],
     ["X1 D G S B sg13_lv_pmos w=1.5e-06 l=0.13u ng=3", "C1 D 0 1f"]),
    (["X1 D G S B sg13_lv_pmos w=0.5u l=0.13u ng=2", "X2 D G S B sg13_lv_pmos w=0.5u l=0.13u"],
     ["X1 D G S B sg13_lv_pmos w=0.5u l=0.13u ng=2", "X2 D G S B sg13_lv_pmos w=0.5u l=0.13u"]),
], ids=["same_nodes", "drain_source_exchanged", "other_length", "other_bulk", "not_mos", "fingers_counted",
        "other_finger_width"])
def test_parallel_fingers_merge(lines, merged):
    print(f"{lines} -> {netlists.merge_parallel(lines)}")
    assert netlists.merge_parallel(lines) == merged
