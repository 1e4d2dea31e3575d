"""Block symbols against their SPICE definitions, and novagm placed on a sheet"""

import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SYMBOLS = ROOT / "xschem"
DIRECTIONS = {"in", "out", "inout"}

# novagm's pins as an integrator sees them
NOVAGM_DIRECTIONS = {
    "vdd": "inout", "vss": "inout", "inp": "in", "inn": "in", "outp": "out", "outn": "out",
    "vcm": "out", "iref": "in", "en": "in",
    "trim4": "in", "trim3": "in", "trim2": "in", "trim1": "in", "trim0": "in", "range": "in",
}

# range_switch's pins as the ladder sees them
RANGE_SWITCH_DIRECTIONS = {
    "p": "inout", "n": "inout", "range": "in", "vcm": "in", "en": "in", "vdd": "inout", "vss": "inout",
}


def symbol_pins(path):
    """Name and direction of every pin box of a symbol, in file order."""
    pins = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("B 5 "):
            continue
        match = re.fullmatch(r"B 5(?: \S+){4} \{(.*)\}", line)
        if match is None:
            raise ValueError(f"{path.name}:{number}: unreadable pin box: {line}")
        props = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        if "name" not in props:
            raise ValueError(f"{path.name}:{number}: pin box without a name")
        pins.append((props["name"], props.get("dir")))
    if not pins:
        raise ValueError(f"{path.name}: no pin")
    return pins


def undirected(pins):
    """Pins whose direction is missing or not one of xschem's."""
    return [name for name, direction in pins if direction not in DIRECTIONS]


def subckt_ports(text, cell):
    """Ports of the .subckt line of a cell."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"no .subckt {cell} line")


def instance_nets(text, cell):
    """Nets of the one instance line that calls a cell."""
    found = [line.split()[1:-1] for line in text.splitlines()
             if line[:1].lower() == "x" and line.split()[-1] == cell]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instance lines call {cell}")
    return found[0]


def makefile_command(sheet, out_dir):
    """The Makefile's xschem netlist command, pointed at one sheet and folder."""
    makefile = (ROOT / "Makefile").read_text()
    rcfile = re.search(r"^XSCHEMRC := (.+)$", makefile, re.M)
    recipe = re.search(r"^\t(xschem -n .*)$", makefile, re.M)
    if rcfile is None or recipe is None:
        pytest.fail("the Makefile has no XSCHEMRC or xschem netlist recipe")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    words = shlex.split(recipe.group(1))
    words[words.index("$(XSCHEMRC)")] = rcfile.group(1).replace("$(PDK_ROOT)", os.environ["PDK_ROOT"])
    words[words.index("-o") + 1] = str(out_dir)
    words[words.index("$<")] = str(sheet)
    leftover = [word for word in words if "$" in word]
    if leftover:
        pytest.fail(f"unexpanded Makefile words: {leftover}")
    return words


def netlist(sheet, out_dir):
    """Netlist a sheet as make netlists does, from the symbol folder."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    command = makefile_command(sheet, out_dir)
    print(f"netlisting {sheet.name} into {out_dir}")

    # run from xschem/, which then stands for the library path entry an integrator adds
    result = subprocess.run(command, cwd=SYMBOLS, capture_output=True, text=True, timeout=120)
    output = out_dir / f"{sheet.stem}.spice"
    if result.returncode != 0 or not output.is_file():
        pytest.fail(f"xschem exit {result.returncode}, {output.name} "
                    f"{'written' if output.is_file() else 'absent'}\n{result.stdout}\n{result.stderr}")
    return output.read_text()


def test_parsers_read_known_lines():
    text = ".subckt top a b\nx1 n1 n2 n3 leaf\nxb p q other\n.ends\n.subckt leaf c d e\n.ends\n"
    assert subckt_ports(text, "leaf") == ["c", "d", "e"]
    assert instance_nets(text, "leaf") == ["n1", "n2", "n3"]
    with pytest.raises(ValueError):
        subckt_ports(text, "missing")
    with pytest.raises(ValueError):
        instance_nets(text + "x2 m1 m2 m3 leaf\n", "leaf")


def test_garbled_symbol_is_caught():
    pins = symbol_pins(CASES / "novagm_place_garbled.sym")
    assert pins == [("a", "in"), ("b", None), ("c", "input")]
    assert undirected(pins) == ["b", "c"]
    with pytest.raises(ValueError):
        symbol_pins(CASES / "novagm_place.sch")


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception):
        netlist(CASES / "novagm_place.sch", tmp_path)


@pytest.mark.parametrize("cell", ["novagm", "bias_core", "trim_dac", "range_switch"])
def test_every_pin_has_a_direction(cell):
    pins = symbol_pins(SYMBOLS / f"{cell}.sym")
    print(f"{cell}: {' '.join(f'{name}:{direction}' for name, direction in pins)}")
    assert undirected(pins) == []
    assert len({name for name, _ in pins}) == len(pins)


def test_novagm_directions():
    assert dict(symbol_pins(SYMBOLS / "novagm.sym")) == NOVAGM_DIRECTIONS


def test_range_switch_directions():
    assert dict(symbol_pins(SYMBOLS / "range_switch.sym")) == RANGE_SWITCH_DIRECTIONS


def test_novagm_symbol_follows_the_macro():
    ports = subckt_ports((ROOT / "spice" / "novagm.spice").read_text(), "novagm")
    assert [name for name, _ in symbol_pins(SYMBOLS / "novagm.sym")] == ports


@pytest.mark.parametrize("cell", ["bias_core", "trim_dac"])
def test_leaf_symbol_follows_its_netlist_and_the_macro(cell, tmp_path):
    pins = [name for name, _ in symbol_pins(SYMBOLS / f"{cell}.sym")]

    # xschem takes the .subckt order from the symbol beside the sheet
    ports = subckt_ports(netlist(SYMBOLS / f"{cell}.sch", tmp_path), cell)
    assert pins == ports

    # the macro calls the cell by position, with nets named as the ports
    assert instance_nets((ROOT / "spice" / "novagm.spice").read_text(), cell) == ports


def test_range_switch_symbol_follows_its_netlist_and_the_ladder(tmp_path):
    pins = [name for name, _ in symbol_pins(SYMBOLS / "range_switch.sym")]
    ports = subckt_ports(netlist(SYMBOLS / "range_switch.sch", tmp_path), "range_switch")
    assert pins == ports

    # every section hangs on a node pair, with its other nets named as the ports
    ladder = (ROOT / "spice" / "ladder.spice").read_text()
    calls = [line.split()[1:-1] for line in ladder.splitlines()
             if line[:1].lower() == "x" and line.split()[-1] == "range_switch"]
    print(f"ladder sections: {len(calls)}")
    assert len(calls) == 5
    for nets in calls:
        assert nets[2:] == ports[2:]
        assert nets[0] != nets[1]


def test_placed_novagm_connects_in_subckt_order(tmp_path):
    text = netlist(CASES / "novagm_place.sch", tmp_path)
    ports = subckt_ports((ROOT / "spice" / "novagm.spice").read_text(), "novagm")
    nets = instance_nets(text, "novagm")
    print(f"instance nets: {' '.join(nets)}")
    assert nets == ports

    # the definition comes from the macro's files, never from an empty schematic
    assert not re.search(r"^\.subckt novagm\b", text, re.M | re.I)
    includes = [Path(line.split(maxsplit=1)[1]) for line in text.splitlines() if line.startswith(".include ")]
    expected = [ROOT / "spice" / "novagm.spice", ROOT / "spice" / "ladder.spice"]
    expected += [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ("gm_cell", "bias_core", "trim_dac", "range_switch")]
    assert [path.resolve() for path in includes] == [path.resolve() for path in expected]
