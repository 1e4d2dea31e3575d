"""Headroom bench tests: twins, netlist sizes and margins"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from novagm import bench_headroom
from novagm.bench import FAILURE_LINE, BenchError
from novagm.spiceout import SpiceOutputError

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"
GATE_V = ("0.8", "1.0", "1.4")
DRAIN_V = ("0.05", "0.2", "1.0", "2.0")
PARTS = {name: 1 for name in bench_headroom.ROLES} | {"mg6": 2}


def ngspice(deck, folder):
    """Run a case deck on the kit's models; True when it ran clean."""
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set, so the kit's models can't be loaded"
    shutil.copy(Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environ = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environ,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    return done.returncode == 0 and not any(FAILURE_LINE.search(line) for line in output.splitlines())


def probes(values, path):
    prefix = f"@n.{path}["
    return {name[len(prefix):-1]: value for name, value in values.items() if name.startswith(prefix)}


@pytest.fixture(scope="module")
def twin_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twins")
    assert ngspice(CASES / "headroom_twin.sp", folder)
    runs = {}
    for gate in GATE_V:
        for drain in DRAIN_V:
            values = bench_headroom.read_values(folder / f"twin_{gate}_{drain}.txt")
            runs[gate, drain] = {
                "pmos": probes(values, "xlone.xpmos.nsg13_hv_pmos"),
                "pmos_twin": probes(values, "xtwin_p.xdevice.nsg13_hv_pmos"),
                "nmos": probes(values, "xlone.xnmos.nsg13_hv_nmos"),
                "nmos_twin": probes(values, "xtwin_n.xdevice.nsg13_hv_nmos"),
            }
    return runs


# twins against the devices' own probes

@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_twin_margins_agree_with_the_device(twin_runs, kind):
    for (gate, drain), run in twin_runs.items():
        device, twin = run[kind], run[f"{kind}_twin"]
        assert abs(twin["vds"]) == pytest.approx(float(drain), abs=1e-6)
        for margin in (bench_headroom.saturation_margin, bench_headroom.triode_margin):
            assert margin(twin) == pytest.approx(margin(device), abs=2e-3), (gate, drain)
        assert twin["ids"] == pytest.approx(device["ids"], rel=1e-3)


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_saturation_margin_follows_the_drain(twin_runs, kind):
    for gate in GATE_V:
        low = bench_headroom.saturation_margin(twin_runs[gate, "0.05"][f"{kind}_twin"])
        mid = bench_headroom.saturation_margin(twin_runs[gate, "0.2"][f"{kind}_twin"])
        high = bench_headroom.saturation_margin(twin_runs[gate, "2.0"][f"{kind}_twin"])
        assert low < 0 < high
        assert high - mid == pytest.approx(1.8, abs=0.02)
        triode_low = bench_headroom.triode_margin(twin_runs[gate, "0.05"][f"{kind}_twin"])
        triode_high = bench_headroom.triode_margin(twin_runs[gate, "2.0"][f"{kind}_twin"])
        assert triode_high < 0 < triode_low


def test_twin_on_a_missing_net_fails(tmp_path):
    assert not ngspice(CASES / "headroom_twin_missing_net.sp", tmp_path)


# twin sizes from the netlist

def test_twins_from_the_extraction():
    ports, twins = bench_headroom.find_twins((CASES / "headroom_cell.spice").read_text())
    assert ports[-3:] == ["vtr", "en", "enb"]
    assert (twins["m4a"].width, twins["m4a"].length, twins["m4a"].parts) == pytest.approx((2e-6, 8e-6, 2))
    assert (twins["m3b"].width, twins["m3b"].parts) == pytest.approx((8e-6, 1))
    assert (twins["m1b"].width, twins["m1b"].parts) == pytest.approx((2e-6, 2))
    assert (twins["m2a"].width, twins["m2a"].length, twins["m2a"].parts) == pytest.approx((0.6e-6, 20e-6, 2))
    assert twins["mg6"].parts == 4


def test_twins_from_the_schematic():
    _, twins = bench_headroom.find_twins((CASES / "headroom_cell_schematic.spice").read_text())
    assert (twins["m4b"].width, twins["m4b"].parts) == pytest.approx((4e-6, 1))
    assert (twins["m2b"].width, twins["m2b"].parts) == pytest.approx((1.2e-6, 1))
    assert twins["mg6"].parts == 2


def test_twin_lines_use_bench_and_inner_nets():
    ports, twins = bench_headroom.find_twins((CASES / "headroom_cell.spice").read_text())
    deck = (PROJECT / bench_headroom.DECK).read_text()
    lines = bench_headroom.twin_lines(twins, bench_headroom.instance_nets(deck, ports))
    assert "xtwin_m3b cell_outp cell_vbpc xcell.c4b xcell.c4b twin_pmos w=8e-06 l=2e-06 fingers=1" in lines
    assert "xtwin_m2a xcell.vd2a cell_inp xcell.tail vss twin_nmos w=6e-07 l=2e-05 fingers=1" in lines


def test_missing_device_fails():
    with pytest.raises(BenchError, match="twin m3b"):
        bench_headroom.find_twins((CASES / "headroom_cell_short.spice").read_text())


def test_parts_of_different_sizes_fail():
    with pytest.raises(BenchError, match="different sizes"):
        bench_headroom.find_twins((CASES / "headroom_cell_mixed.spice").read_text())


# margins, worst case and checks of the case files

def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def write_cases(folder, worst_case=None, m3b_vds=0.30):
    text = (CASES / "headroom_case.txt").read_text()
    line = "@n.xtwin_m3b.xdevice.nsg13_hv_pmos[vds] = 4.000000e-01"
    assert line in text
    for code in bench_headroom.CODES:
        for polarity in bench_headroom.POLARITIES:
            case = text
            if (code, polarity) == worst_case:
                case = text.replace(line, f"@n.xtwin_m3b.xdevice.nsg13_hv_pmos[vds] = {m3b_vds:.6e}")
            (folder / f"headroom_{code}_{polarity}.txt").write_text(case)


def test_case_margins():
    case = bench_headroom.read_case(CASES / "headroom_case.txt")
    bench_headroom.check_balance(case, PARTS, "case")
    margins = bench_headroom.case_margins(case)
    assert margins["m3"] == pytest.approx((0.25, "m3b"))
    assert margins["m4"] == pytest.approx((0.45, "m4b"))
    assert margins["m1"] == pytest.approx((0.52, "m1a"))
    assert margins["mg6"] == pytest.approx((0.20, "mg6"))
    assert margins["m2_triode"] == pytest.approx((0.06, "m2b"))


@pytest.mark.parametrize("worst_case, trimmed, code31", [
    (("trimmed", "forward"), 0.15, 0.25),
    (("code31", "reverse"), 0.25, 0.15),
])
def test_worst_over_codes_and_polarities(tmp_path, capsys, worst_case, trimmed, code31):
    write_cases(tmp_path, worst_case)
    bench_headroom.report(tmp_path, PARTS)
    values = figures(capsys.readouterr().out)
    assert values["m3_margin_v_trimmed"] == pytest.approx(trimmed)
    assert values["m3_margin_v_code31"] == pytest.approx(code31)
    assert values["m3_high_side_margin_v"] == pytest.approx(0.15)
    assert values["m2_triode_margin_v"] == pytest.approx(0.06)


def test_negative_margin_is_the_worst(tmp_path, capsys):
    write_cases(tmp_path, ("code31", "forward"), m3b_vds=0.05)
    bench_headroom.report(tmp_path, PARTS)
    assert figures(capsys.readouterr().out)["m3_high_side_margin_v"] == pytest.approx(-0.10)


def test_missing_case_fails(tmp_path):
    write_cases(tmp_path)
    (tmp_path / "headroom_code31_reverse.txt").unlink()
    with pytest.raises(SpiceOutputError, match="not found"):
        bench_headroom.report(tmp_path, PARTS)


@pytest.mark.parametrize("name, message", [
    ("headroom_case_garbled.txt", "not a number"),
    ("headroom_case_short.txt", "no vdss for twin m3b"),
])
def test_broken_case_fails(name, message):
    with pytest.raises(SpiceOutputError, match=message):
        bench_headroom.read_case(CASES / name)


@pytest.mark.parametrize("parts, node", [
    (PARTS | {"mg6": 1}, "tail"),
    (PARTS | {"m3b": 2}, "c4b"),
])
def test_unbalanced_twins_fail(parts, node):
    case = bench_headroom.read_case(CASES / "headroom_case.txt")
    with pytest.raises(BenchError, match=f"at {node} do not balance"):
        bench_headroom.check_balance(case, parts, "case")


def test_transient_fallback_fails():
    bench_headroom.check_operating_points("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(BenchError, match="transient fallback"):
        bench_headroom.check_operating_points("Warning: source stepping failed\nNote: Transient op started\n")
