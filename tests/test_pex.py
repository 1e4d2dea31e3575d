"""The project's own extraction: rhigh bodies handed to their ends, chains in sections"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("pex", ROOT / "layout" / "pex.py")
pex = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pex)


def run(ext="pex_chain_devices.txt", magic="pex_chain_netlist.spice", schematic="pex_schematic.spice", sections=2):
    return pex.reduce((CASES / ext).read_text(), (CASES / magic).read_text(),
                      (CASES / schematic).read_text(), "gm_cell", sections)


def parsed(text):
    caps, resistors, header = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            header = words[2:]
        elif line.startswith("C"):
            caps[tuple(sorted(words[1:3]))] = float(words[3].rstrip("f"))
        elif line.startswith("X") and "rhigh" in words:
            resistors.append((words[1], words[2], words[5]))
    return header, caps, resistors


def test_bodies_split_in_halves_and_chain_in_two_sections():
    text, total_in, total_out, bodies, chains = run()
    header, caps, resistors = parsed(text)
    assert header == ["vss", "a", "b", "c"]
    assert bodies == 4 and chains == 1
    # the body's 4 fF to vss: 2 fF at a and 2 fF at n1, whose share then moves
    # half to a and half to n2; n2's own 8 fF stays on n2
    assert caps[("a", "vss")] == pytest.approx(3.0)
    assert caps[("n2", "vss")] == pytest.approx(9.0)
    # body-to-body 1 fF in quarters: a-n1, a-n2 and n1-n2 stay, n1-n1 drops
    assert caps[("a", "n2")] == pytest.approx(0.5)
    assert caps[("a", "c")] == pytest.approx(1.0)
    assert set(caps) == {("a", "vss"), ("n2", "vss"), ("a", "n2"), ("a", "c")}
    assert total_in == pytest.approx(14e-15)
    assert total_out == pytest.approx(13.5e-15)
    assert sorted(resistors) == [("a", "n2", "l=4u"), ("n2", "c", "l=4u")]
    assert "sg13_hv_nmos" in text


def test_one_section_per_stripe_keeps_every_stripe():
    text, _, total_out, _, _ = run(sections=8)
    _, caps, resistors = parsed(text)
    assert len(resistors) == 4
    assert caps[("a", "vss")] == pytest.approx(2.0)
    assert caps[("n1", "vss")] == pytest.approx(2.0)
    assert total_out == pytest.approx(13.75e-15)


def test_garbled_capacitance_fails():
    with pytest.raises(ValueError, match="capacitance"):
        run(magic="pex_chain_netlist_garbled.spice")


def test_rhigh_record_without_an_end_fails():
    with pytest.raises(ValueError, match="rhigh"):
        run(ext="pex_chain_devices_garbled.txt")


def test_pins_that_differ_from_the_schematic_fail():
    with pytest.raises(ValueError, match="pins"):
        run(schematic="pex_schematic_more.spice")


def test_extraction_without_rhigh_fails():
    with pytest.raises(ValueError, match="no rhigh"):
        pex.resistor_bodies("tech ihp-sg13g2\n")
