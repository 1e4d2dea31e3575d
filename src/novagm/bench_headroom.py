"""Headroom bench"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .bench import Bench, BenchError, main_guard, number, progress
from .spiceout import NUMBER, SpiceOutputError, log_values, read_text
from .worst import worst

DECK = "benches/headroom.sp"
CELL = "gm_cell"
INSTANCE = "xcell"
CODES = ("trimmed", "code31")
POLARITIES = ("forward", "reverse")
PROBES = ("vds", "vdss", "vgt", "ids")
SCALARS = ("code_value", "i(vcell_out)", "v(cell_vcm)", "v(cell_outp)", "v(cell_outn)")

# each twin's model and its device's drain, gate, source and bulk in gm_cell
ROLES = {
    "m4a": ("sg13_hv_pmos", "c4a", "cmfb_in", "vdd", "vdd"),
    "m4b": ("sg13_hv_pmos", "c4b", "cmfb_in", "vdd", "vdd"),
    "m3a": ("sg13_hv_pmos", "outn", "vbpc", "c4a", "c4a"),
    "m3b": ("sg13_hv_pmos", "outp", "vbpc", "c4b", "c4b"),
    "m1a": ("sg13_hv_nmos", "outn", "boost_a_in", "vd2a", "vss"),
    "m1b": ("sg13_hv_nmos", "outp", "boost_b_in", "vd2b", "vss"),
    "m2a": ("sg13_hv_nmos", "vd2a", "inp", "tail", "vss"),
    "m2b": ("sg13_hv_nmos", "vd2b", "inn", "tail", "vss"),
    "mg6": ("sg13_hv_nmos", "tail", "vtn", "vss", "vss"),
}

# figure name, twins and kind of margin
GROUPS = (
    ("m3", ("m3a", "m3b"), "saturation"),
    ("m4", ("m4a", "m4b"), "saturation"),
    ("m1", ("m1a", "m1b"), "saturation"),
    ("mg6", ("mg6",), "saturation"),
    ("m2_triode", ("m2a", "m2b"), "triode"),
)

# The twins' currents, times the parts of each device, must add up at every
# node of the stack. A twin on a wrong net or of a wrong size breaks this.
BALANCE = 0.01

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(rf"^({NUMBER})(meg|[tgkmunpf])?$", re.IGNORECASE)
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
PROBE = re.compile(r"^@n\.xtwin_(\w+)\.xdevice\.nsg13_hv_[np]mos\[(\w+)\]$")


@dataclass(frozen=True)
class Twin:
    """A kit device that stands for every part of one device of the cell."""
    name: str
    model: str
    nets: tuple
    width: float
    length: float
    fingers: int
    parts: int


def spice_value(token):
    match = VALUE.match(token)
    if not match:
        raise BenchError(f"{token!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def cell_lines(text, name=CELL):
    """Port list and instance lines of one .subckt, continuations joined."""
    ports, lines, inside = None, [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            ports, inside = tokens[2:], True
            lines = []
            continue
        if not inside:
            continue
        if tokens[0].startswith(".ends"):
            return ports, lines
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            else:
                ports += line[1:].lower().split()
        else:
            lines.append(line)
    raise BenchError(f".subckt {name} not found or not closed")


def devices(lines):
    """MOS instances as (name, model, nets, parameters)."""
    found = []
    for line in lines:
        tokens = line.split()
        if tokens[0][0].lower() != "x":
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) != 5 or positional[-1].lower() not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        parameters = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                parameters[key.lower()] = value
        found.append((tokens[0], positional[-1].lower(), tuple(net.lower() for net in positional[:4]), parameters))
    return found


def find_twins(text):
    """One twin per role, sized like the parts of that device in the netlist."""
    ports, lines = cell_lines(text)
    mos = devices(lines)
    twins = {}
    for name, (model, drain, gate, source, bulk) in ROLES.items():
        # drain and source may come in either order from the extraction
        parts = [device for device in mos
                 if device[1] == model and device[2][1] == gate and device[2][3] == bulk
                 and {device[2][0], device[2][2]} == {drain, source}]
        if not parts:
            raise BenchError(f"{CELL} has no {model} from {drain} to {source} with gate {gate}, for twin {name}")
        sizes = set()
        count = 0
        for part, _, _, parameters in parts:
            try:
                width = spice_value(parameters["w"])
                length = spice_value(parameters["l"])
                fingers = int(spice_value(parameters.get("ng", "1")))
                count += int(spice_value(parameters.get("m", "1")))
            except KeyError as missing:
                raise BenchError(f"{CELL} device {part} has no {missing.args[0]}") from None
            sizes.add((round(width * 1e9), round(length * 1e9), fingers))
        if len(sizes) != 1:
            raise BenchError(f"twin {name} would stand for parts of different sizes: {sorted(sizes)}")
        width_nm, length_nm, fingers = sizes.pop()
        twins[name] = Twin(name, model, (drain, gate, source, bulk), width_nm * 1e-9, length_nm * 1e-9,
                           fingers, count)
    return ports, twins


def instance_nets(deck_text, ports, instance=INSTANCE):
    """The bench's net on each pin of the cell under test."""
    for line in deck_text.replace("\n+", " ").splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == instance:
            nets = [net.lower() for net in tokens[1:-1]]
            if len(nets) != len(ports) or tokens[-1].lower() != CELL:
                raise BenchError(f"{instance} has {len(nets)} nets, {CELL} has {len(ports)} pins")
            return dict(zip(ports, nets))
    raise BenchError(f"no instance {instance} in the deck")


def twin_lines(twins, pins, instance=INSTANCE):
    """Instance lines of the twins, on the bench's nets and the cell's inner nets."""
    lines = []
    for twin in twins.values():
        nets = [pins.get(net, f"{instance}.{net}") for net in twin.nets]
        kind = "twin_pmos" if twin.model.endswith("pmos") else "twin_nmos"
        lines.append(f"xtwin_{twin.name} {' '.join(nets)} {kind} w={twin.width:.4g} l={twin.length:.4g} "
                     f"fingers={twin.fingers}")
    return lines


def saturation_margin(probes):
    """|vds| less |vdss|, negative out of saturation."""
    return abs(probes["vds"]) - abs(probes["vdss"])


def triode_margin(probes):
    """vgt less |vds|, negative once the device leaves the triode region."""
    return probes["vgt"] - abs(probes["vds"])


MARGINS = {"saturation": saturation_margin, "triode": triode_margin}


def read_values(path):
    """Every `name = number` line of a file written by ngspice's print."""
    values = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise SpiceOutputError(f"{path}:{line_number}: unparsed line {line.strip()!r}")
        name, token = match.groups()
        if not re.fullmatch(NUMBER, token) or not math.isfinite(float(token)):
            raise SpiceOutputError(f"{path}:{line_number}: {name} = {token} is not a number")
        values[name] = float(token)
    return values


def read_case(path, names=ROLES):
    """Scalars and the twins' probes of one case file."""
    case = {"twins": {}}
    for name, value in read_values(path).items():
        probe = PROBE.match(name)
        if probe:
            case["twins"].setdefault(probe.group(1), {})[probe.group(2)] = value
        elif name in SCALARS:
            case[name] = value
        else:
            raise SpiceOutputError(f"{path}: unknown name {name}")

    # require every scalar and every probe of every twin
    for name in SCALARS:
        if name not in case:
            raise SpiceOutputError(f"{path}: no value for {name}")
    for twin in names:
        for probe in PROBES:
            if probe not in case["twins"].get(twin, {}):
                raise SpiceOutputError(f"{path}: no {probe} for twin {twin}")
    return case


def check_balance(case, parts, label):
    """Raise when the twins' currents do not add up at the cell's nodes."""
    ids = {twin: case["twins"][twin]["ids"] * parts[twin] for twin in ROLES}
    source = case["i(vcell_out)"]
    nodes = (
        ("c4a", ids["m4a"], ids["m3a"]),
        ("c4b", ids["m4b"], ids["m3b"]),
        ("vd2a", ids["m1a"], ids["m2a"]),
        ("vd2b", ids["m1b"], ids["m2b"]),
        ("tail", ids["m2a"] + ids["m2b"], ids["mg6"]),
        ("outp", ids["m3b"], ids["m1b"] + source),
        ("outn", ids["m3a"] + source, ids["m1a"]),
    )
    for node, into, out in nodes:
        scale = max(abs(into), abs(out))
        if not scale > 0 or abs(into - out) > BALANCE * scale:
            raise BenchError(
                f"{label}: twin currents at {node} do not balance "
                f"({into * 1e6:.4g} uA in, {out * 1e6:.4g} uA out)")


def case_margins(case):
    """Worst margin of each group in one case, with the twin that sets it."""
    result = {}
    for group, names, kind in GROUPS:
        pairs = [(MARGINS[kind](case["twins"][name]), name) for name in names]
        result[group] = worst(pairs, minimum=0.0)
    return result


def report(folder, parts):
    """Print each group's worst margin per code and over both codes."""
    folder = Path(folder)
    per_code = {}

    # read the margins of every case
    for code in CODES:
        per_code[code] = {group: [] for group, _, _ in GROUPS}
        for polarity in POLARITIES:
            label = f"{code} {polarity}"
            case = read_case(folder / f"headroom_{code}_{polarity}.txt")
            check_balance(case, parts, label)
            margins = case_margins(case)
            common = (case["v(cell_outp)"] + case["v(cell_outn)"]) / 2
            summary = ", ".join(f"{group} {value:.3f} V ({name})" for group, (value, name) in margins.items())
            progress(f"code {case['code_value']:g} {polarity}, vcm {case['v(cell_vcm)']:.3f} V, "
                     f"output common mode {common:.3f} V: {summary}")
            for group, (value, name) in margins.items():
                per_code[code][group].append((value, f"{name} {label}"))

    # print the worst per code, then over both codes
    for group, _, _ in GROUPS:
        everything = []
        for code in CODES:
            value, _ = worst(per_code[code][group], minimum=0.0)
            print(f"{group}_margin_v_{code} = {number(value)}")
            everything += per_code[code][group]
        value, where = worst(everything, minimum=0.0)
        progress(f"{group} worst: {value:.3f} V at {where}")
        name = "m3_high_side_margin_v" if group == "m3" else f"{group}_margin_v"
        print(f"{name} = {number(value)}")


def check_operating_points(log):
    """Raise when an operating point was found only by ngspice's transient fallback."""
    # The fallback leaves the CM loop wherever the ramp put it, so its margins
    # are not the cell's.
    if re.search(r"transient op", log, re.IGNORECASE):
        raise BenchError("an operating point needed ngspice's transient fallback")


def run():
    bench = Bench("headroom")
    progress(f"headroom bench, corner {bench.corner or 'unnamed'}, decks in {bench.workdir}")

    # size the twins from the cell as simulated, schematic or extracted
    ports, twins = find_twins(read_text(bench.netlist))
    deck_path = bench.root / DECK
    pins = instance_nets(read_text(deck_path), ports)
    for twin in twins.values():
        progress(f"twin {twin.name}: {twin.parts} x {twin.width * 1e6:g}/{twin.length * 1e6:g} um")

    # write one deck: header, cells, bench and twins
    text = "\n".join([
        "* gm_cell headroom at the signal peak",
        f'.include "{bench.header}"',
        f'.include "{bench.netlist}"',
        f'.include "{deck_path}"',
        "",
        *twin_lines(twins, pins),
        ".end",
        "",
    ])
    log = bench.run("headroom", text)
    check_operating_points(read_text(bench.workdir / "headroom.log"))
    code = log_values(log, ["trim_code"], source="headroom.log")["trim_code"]
    progress(f"trimmed code {code:g}")
    print(f"trim_code = {code:g}")
    report(bench.workdir, {name: twin.parts for name, twin in twins.items()})
    return 0


def main():
    return main_guard(run)


if __name__ == "__main__":
    sys.exit(main())
