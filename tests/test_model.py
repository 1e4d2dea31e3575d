"""Ladder model and model bench tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from novagm import bench_model, model
from novagm.bench import BenchError
from novagm.spiceout import SpiceOutputError

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"
CU = 15.9e-12
GM = 1e-6
FC_HZ = GM / (2 * math.pi * CU)
FREQ = np.logspace(2, 5, 121)


# a 40 um cap_cmim square: area and edge terms of the kit at cap_typ
C40 = 1.5e-15 * 40 * 40 + 40e-18 * 4 * 40


def ideal_ladder():
    units = model.units_from_netlist((PROJECT / "spice" / "ladder.spice").read_text())
    nodes = model.node_order(units)
    return model.Ladder(nodes, units, {"n1": 2 * CU, "n2": 2 * CU, "out": CU})


def case_passives(ladder="model_passives_ladder.spice", cells="model_passives_cells.spice"):
    return model.ladder_passives((CASES / ladder).read_text(), (CASES / cells).read_text())


def test_ladder_topology_from_netlist():
    ladder = ideal_ladder()
    assert ladder.nodes == ("n1", "n2", "out")
    outputs, inputs = model.unit_counts(ladder)
    assert outputs == {"n1": 5, "n2": 3, "out": 2}
    assert inputs == {"n1": 4, "n2": 2, "out": 2}


def test_ideal_butterworth_corner():
    ladder = ideal_ladder()
    fc = model.corner_hz(ladder, model.Cell(gm=GM, adc=math.inf), FREQ)
    assert fc == pytest.approx(FC_HZ, rel=2e-3)

    # Gm off by two moves the corner by two
    low = model.corner_hz(ladder, model.Cell(gm=GM / 2, adc=math.inf), FREQ)
    assert low == pytest.approx(FC_HZ / 2, rel=2e-3)
    assert abs(low / FC_HZ - 1) > 0.4


def test_butterworth_shape():
    ladder = ideal_ladder()
    gain = model.response_at(ladder, model.Cell(gm=GM, adc=math.inf), [2 * FC_HZ])[0]
    assert abs(gain) ** 2 == pytest.approx(1 / (1 + 2 ** 6), rel=1e-9)


@pytest.mark.parametrize("adc", [300.0, 1000.0, 10000.0])
def test_loss_term(adc):
    ladder = ideal_ladder()
    dc = abs(model.response_at(ladder, model.Cell(gm=GM, adc=adc), [1e-3])[0])
    assert dc == pytest.approx(1 / (1 + 3.75 / adc), rel=1e-3 * 1000 / adc)
    assert dc != pytest.approx(1 / (1 + 3.75 / (2 * adc)), rel=1e-3 * 1000 / adc)


def test_parasitic_pole_raises_the_peak():
    ladder = ideal_ladder()
    ideal = model.Cell(gm=GM, adc=math.inf)
    late = model.Cell(gm=GM, adc=math.inf, pole_hz=100 * FC_HZ)
    assert abs(model.response_at(ladder, late, [FC_HZ])[0]) > abs(model.response_at(ladder, ideal, [FC_HZ])[0])


def test_noise_of_ideal_ladder():
    # Unit currents reach the output at DC with 1/(2 Gm) each: ten units of 1/4 each
    ladder = ideal_ladder()
    cell = model.Cell(gm=GM, adc=math.inf, noise_white=1e-14)
    assert model.input_noise_density(ladder, cell, [1.0])[0] == pytest.approx(2.5e-14, rel=1e-6)

    # white noise over a band well below fc
    rms = model.integrated_noise(ladder, cell, 1.0, 101.0)
    assert rms == pytest.approx(math.sqrt(2.5e-14 * 100), rel=1e-3)


def test_noise_fit():
    freq = np.logspace(1, 5, 81)
    white, flicker = model.fit_noise(freq, 4e-14 + 2e-10 / freq)
    assert white == pytest.approx(4e-14, rel=1e-6)
    assert flicker == pytest.approx(2e-10, rel=1e-6)


@pytest.mark.parametrize("density", [np.full(81, np.nan), np.zeros(81), np.ones(80)])
def test_noise_fit_rejects_bad_input(density):
    with pytest.raises(model.ModelError):
        model.fit_noise(np.logspace(1, 5, 81), density)


def test_thesis_law():
    assert model.thesis_gm(4e-6, 0.25) == pytest.approx(1e-6)
    with pytest.raises(model.ModelError):
        model.thesis_gm(4e-6, 1.2)


@pytest.mark.parametrize("text, value", [
    ("50.92u", 50.92e-6), ("34.64e-6", 34.64e-6), ("2pF", 2e-12), ("1meg", 1e6), ("-3n", -3e-9),
    ("{side*1u}", 35.64e-6), ("{2*(side+1.5k)}", 3071.28), ("'side/2'", 17.82),
])
def test_spice_value(text, value):
    assert model.spice_value(text, {"side": 35.64}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["4O-6", "1.2.3", "{other*1u}", "{side*1x}", "{side.real}", "u"])
def test_spice_value_rejects_garbled(text):
    with pytest.raises(model.ModelError):
        model.spice_value(text, {"side": 35.64})


def test_passives_in_both_ranges():
    passives = case_passives()
    assert passives.nodes == ("n1", "n2", "out")
    assert passives.section_capacitance() == pytest.approx(2 * C40, rel=1e-12)
    assert passives.switched == {"n1": ("xsw1a", "xsw1b"), "n2": ("xsw2a", "xsw2b"), "out": ("xsw3",)}

    # the 10 kHz range holds each node's sections, the 20 kHz range the fixed pairs alone
    assert passives.floating(0) == pytest.approx({"n1": 8 * C40, "n2": 8 * C40, "out": 4 * C40}, rel=1e-12)
    assert passives.floating(1) == pytest.approx({"n1": 4 * C40, "n2": 4 * C40, "out": 2 * C40}, rel=1e-12)
    with pytest.raises(model.ModelError):
        passives.floating(0.5)


def test_passives_plates_follow_their_switches():
    passives = case_passives()
    assert [(item.plus, item.minus) for item in passives.section] == [("p", "n"), ("n", "p")]
    assert all(item.width_um == 40 and item.length_um == 40 for item in passives.section)


def test_passives_keep_other_loads_for_simulation():
    loads = case_passives().loads
    assert loads[0] == ".param side=40"
    assert "xhold1p n1p enb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1" in loads
    assert "xc2b n2n n2p cap_cmim w=40u l=40u m=2" in loads
    assert not any("range_switch" in line or "gm_cell" in line for line in loads)


def test_passives_of_project_ladder():
    # the provisional range_switch: two 50.92 um squares
    passives = model.ladder_passives((PROJECT / "spice" / "ladder.spice").read_text(),
                                     (CASES / "model_passives_cells.spice").read_text())
    assert [len(passives.switched[node]) for node in passives.nodes] == [2, 2, 1]
    assert [item.name for item in passives.fixed["n2"]] == ["xc2a", "xc2b"]
    assert passives.fixed["n1"][0].width_um == pytest.approx(35.64)


@pytest.mark.parametrize("ladder, cells, message", [
    ("model_passives_ladder_garbled.spice", "model_passives_cells.spice", "xc1c"),
    ("model_passives_ladder_unknown_node.spice", "model_passives_cells.spice", "n4"),
    ("model_passives_ladder.spice", "model_passives_cells_missing.spice", "range_switch not found"),
])
def test_passives_reject_bad_netlist(ladder, cells, message):
    with pytest.raises(model.ModelError, match=message):
        case_passives(ladder, cells)


@pytest.mark.parametrize("changes", [
    # a plate that no switch reaches, both plates on one pin, a section not switched at all,
    # an unknown capacitor parameter and a resistor tie
    [("XMPP p range platep", "XMPP p range platex"), ("XMNP platep rangeb p", "XMNP platex rangeb p")],
    [("xmpn n range platen", "xmpn p range platen"), ("xmnn n rangeb platen", "xmnn p rangeb platen")],
    [("XCB platen platep", "XCB n p")],
    [("XCA platep platen cap_cmim w=40e-6 l=40e-6 m=1", "XCA platep platen cap_cmim w=40e-6 l=40e-6 m=1 q=1")],
    [("xmtn platen rangeb vcm vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1", "rtie platen vcm 1k")],
])
def test_section_rejects_bad_switch(changes):
    text = (CASES / "model_passives_cells.spice").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(model.ModelError):
        model.switched_section(text)


@pytest.mark.parametrize("line", [
    "c1 n1p n1n 1p",
    "xcg n1p vss cap_cmim w=40u l=40u",
    "xr n1p n1n rhigh w=1u l=10u",
    ".include other.spice",
])
def test_passives_reject_unknown_line(line):
    text = (CASES / "model_passives_ladder.spice").read_text().replace(".ends ladder", f"{line}\n.ends ladder")
    with pytest.raises(model.ModelError):
        model.ladder_passives(text, (CASES / "model_passives_cells.spice").read_text())


def test_known_ladder_in_both_ranges():
    passives = case_passives()
    units = model.units_from_netlist((CASES / "model_passives_ladder.spice").read_text())
    cell = model.Cell(gm=GM, adc=math.inf)
    fc = {}
    for range_level in (0, 1):
        ladder = model.Ladder(passives.nodes, units, passives.floating(range_level))
        fc[range_level] = model.corner_hz(ladder, cell, FREQ, reference_hz=1e3 * (1 + range_level))

    # Butterworth at Cu = 4 C40 in the 10 kHz range, every node halved in the 20 kHz range
    assert fc[0] == pytest.approx(GM / (2 * math.pi * 4 * C40), rel=2e-3)
    assert fc[1] / fc[0] == pytest.approx(2.0, rel=1e-3)


def test_unpaired_pins_fail():
    text = ".subckt ladder a b\nx1 inp inn n1p n2n vd2 gm_cell\n.ends\n"
    with pytest.raises(model.ModelError):
        model.units_from_netlist(text)


def test_read_block():
    nodes = ("n1", "n2", "out")
    capacitance, sections, cells, checks = bench_model.read_block(
        (CASES / "model_block_output.txt").read_text(), nodes, [16], nodes)
    assert capacitance == {"n1": 2.0e-11, "n2": 2.4e-11, "out": 1.1e-11}
    assert sections == {"n1": 9.6256e-12, "n2": 9.6256e-12, "out": 4.8128e-12}
    cell = cells[16]
    assert cell.gm == 1.0e-6
    assert cell.adc == pytest.approx(1e5)
    assert cell.pole_hz == pytest.approx(1e6)
    assert cell.cin == 8.0e-14 and cell.cout == 2.5e-12
    assert checks[16] == (pytest.approx(0.3125), 4.4e-6)


@pytest.mark.parametrize("case", ["model_block_garbled_output.txt", "model_block_short_output.txt",
                                  "model_block_no_section_output.txt"])
def test_read_block_rejects_bad_log(case):
    nodes = ("n1", "n2", "out")
    with pytest.raises(SpiceOutputError):
        bench_model.read_block((CASES / case).read_text(), nodes, [16], nodes)


class FakeBench:
    """Stands in for the sign-off bench: returns a stored log for every deck."""

    def __init__(self, log, range_level=0.0):
        self.root = PROJECT
        self.header = Path("header.spice")
        self.netlist = CASES / "model_passives_cells.spice"
        self.range_level = range_level
        self.fscale = 1 + range_level
        self.log = log

    def run(self, name, text):
        assert "alterparam code = 16" in text
        return self.log


def test_block_model_from_log():
    blocks = bench_model.BlockModel(FakeBench((CASES / "model_block_output.txt").read_text()))
    assert blocks.cell(16).gm == 1.0e-6
    assert blocks.ladder.capacitance["out"] == pytest.approx(1.1e-11 + 4.8128e-12)
    assert blocks.ladder.capacitance["n1"] == pytest.approx(2.0e-11 + 9.6256e-12)


def test_block_model_in_20khz_range():
    blocks = bench_model.BlockModel(FakeBench((CASES / "model_block_output.txt").read_text(), 1.0))
    blocks.cell(16)
    assert blocks.ladder.capacitance == {"n1": 2.0e-11, "n2": 2.4e-11, "out": 1.1e-11}


def test_block_model_needs_range_at_a_rail():
    with pytest.raises(model.ModelError):
        bench_model.BlockModel(FakeBench("", 0.5))


def test_block_model_fails_on_wrong_section():
    # sections that simulate at half the netlist's capacitance
    log = (CASES / "model_block_output.txt").read_text().replace("cs_n2 = 9.6256E-12", "cs_n2 = 4.8128E-12")
    blocks = bench_model.BlockModel(FakeBench(log))
    with pytest.raises(BenchError, match="node n2"):
        blocks.cell(16)


@pytest.mark.parametrize("case", ["model_block_garbled_output.txt", "model_block_short_output.txt",
                                  "model_block_no_section_output.txt"])
def test_block_model_fails_on_bad_log(case):
    blocks = bench_model.BlockModel(FakeBench((CASES / case).read_text()))
    with pytest.raises(SpiceOutputError):
        blocks.cell(16)


def test_block_deck_holds_ladder_loads():
    bench = FakeBench("")
    passives = model.ladder_passives((PROJECT / "spice" / "ladder.spice").read_text(), bench.netlist.read_text())
    text = bench_model.block_deck(bench, passives, 2e-12, [0, 31])
    loads = text[text.index(".subckt ladder_loads"):text.index(".ends ladder_loads")]
    assert loads.startswith(".subckt ladder_loads n1p n1n n2p n2n outp outn")
    assert "xc1a n1p n1n cap_cmim" in loads
    assert "gm_cell" not in loads and "range_switch" not in loads and "xwip" not in loads
    assert "alterparam code = 31" in text

    # one closed section for each range_switch unit, on its own node's sources
    assert ".subckt range_section p n\nxca p n cap_cmim w=40u l=40u\nxcb n p cap_cmim w=40u l=40u\n" in text
    assert "xsw2b_closed sn2p sn2n range_section" in text
    assert text.count("_closed ") == 5
    assert 'echo "cs_out = $&cs_out"' in text


class FakeBlocks:
    """The case ladder in one range, with Gm rising by 4 % a code."""

    def __init__(self, range_level):
        passives = case_passives()
        units = model.units_from_netlist((CASES / "model_passives_ladder.spice").read_text())
        self.ladder = model.Ladder(passives.nodes, units, passives.floating(range_level))

    def cell(self, code):
        # code 16 sits at 10 kHz in the 10 kHz range
        return model.Cell(gm=2 * math.pi * 10e3 * 4 * C40 * 1.04 ** (code - 16), adc=math.inf)


def test_trim_on_model_in_both_ranges():
    assert bench_model.trim_model(FakeBlocks(0), 1.0).code == 16
    assert bench_model.trim_model(FakeBlocks(1), 2.0).code == 16

    # the 20 kHz range at the 10 kHz range's frequencies bisects down to the lowest codes
    assert bench_model.trim_model(FakeBlocks(1), 1.0).code <= 1


def test_output_load():
    assert bench_model.output_load(".param cload=2p\n") == pytest.approx(2e-12)
    with pytest.raises(BenchError):
        bench_model.output_load("* no load\n")
    with pytest.raises(BenchError):
        bench_model.output_load(".param cload=2x\n")


def test_read_cell_noise(tmp_path):
    freq = np.logspace(1, 5, 81)
    path = tmp_path / "noise.dat"
    path.write_text("".join(f"{f:.9e} {math.sqrt(1e-14 + 1e-10 / f):.9e}\n" for f in freq))
    read_freq, density = bench_model.read_cell_noise(path)
    assert density[0] == pytest.approx(1e-14 + 1e-11, rel=1e-6)

    # a sweep cut short, and a missing file
    path.write_text("".join(f"{f:.9e} 1e-7\n" for f in freq[:40]))
    with pytest.raises(SpiceOutputError):
        bench_model.read_cell_noise(path)
    with pytest.raises(SpiceOutputError):
        bench_model.read_cell_noise(tmp_path / "missing.dat")
