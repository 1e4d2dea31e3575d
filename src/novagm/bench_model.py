"""Model bench"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import model, response
from .bench import AC_POINTS_PER_DECADE, AC_START_HZ, AC_STOP_HZ, Bench, BenchError, main_guard, number, progress
from .spiceout import SpiceOutputError, log_values, read_wrdata
from .trim import LAST_CODE, TARGET_HZ as TRIM_TARGET_HZ, trim

LADDER = "spice/ladder.spice"
BIAS_FIXTURE = "benches/bias_fixture.spice"
FIXTURE = "benches/fixture.spice"
CODES = tuple(range(LAST_CODE + 1))
CHECK_CODES = (0, 16, 31)
LOW_HZ = 1e3
POLE_HZ = 100e3
POINTS_PER_DECADE = 1
LAST = 2 * POINTS_PER_DECADE
CELL_VALUES = ("id0", "id2sat", "gm2sat", "gm", "gm_re", "gm_im", "cin", "gout", "cout")
NOISE_START_HZ = 10.0
NOISE_STOP_HZ = 100e3
NOISE_POINTS_PER_DECADE = 20
SENSE_GAIN = 1e6
PASSIVE_PORTS = ("vss", "vdd", "en", "enb", "vcm")
SECTION = "range_section"

# The kit's cap corners move cap_cmim by 10 %, so a switched section that
# simulates further from its netlist value than this is not the one parsed.
SECTION_TOLERANCE = 0.12


def block_deck(bench, passives, load_f, codes):
    """One gm_cell on bias_core and trim_dac, and the ladder's own node loads, at every code."""
    root = bench.root
    lines = [
        "* novagm model, block simulations",
        f'.include "{bench.header}"',
        f'.include "{bench.netlist}"',
        f'.include "{root / BIAS_FIXTURE}"',
        loads_subcircuit(passives),
        section_subcircuit(passives),
        "",
        "* two cells on one bias: one driven at its inputs, one at its outputs, each",
        "* around a buffered vcm, so that the open CM loops leave vcm alone",
        "evcmo vcmo 0 vcm 0 1",
        "vip inp vcmo dc 0 ac 0.5",
        "vin inn vcmo dc 0 ac -0.5",
        "vop outp vcmo dc 0",
        "von outn vcmo dc 0",
        "xcell inp inn outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cm cm ba ba bb bb vtr en enb gm_cell",
        "vop2 outp2 vcmo dc 0 ac 0.5",
        "von2 outn2 vcmo dc 0 ac -0.5",
        "xcell2 vcmo vcmo outp2 outn2 vd2 vtn vbp vbpc vbf vcm vdd vss cm2 cm2 ba2 ba2 bb2 bb2 vtr en enb gm_cell",
        "",
        "* ladder node loads, each node driven differentially on its own",
    ]
    nodes = passives.nodes
    for node in nodes:
        lines += [
            f"vl{node}p l{node}p vcmo dc 0 ac 0.5",
            f"vl{node}n l{node}n vcmo dc 0 ac -0.5",
        ]
    lines += [
        f"cloadp l{OUTPUT}p 0 {load_f:g}",
        f"cloadn l{OUTPUT}n 0 {load_f:g}",
        "xloads " + " ".join(f"l{node}{side}" for node in nodes for side in "pn") + " "
        + " ".join(PASSIVE_PORTS) + " ladder_loads",
        "",
        "* switched sections with ideal switches, each node's own on its own sources",
    ]
    switched_nodes = switched(passives)
    for node in switched_nodes:
        lines += [
            f"vs{node}p s{node}p vcmo dc 0 ac 0.5",
            f"vs{node}n s{node}n vcmo dc 0 ac -0.5",
        ]
        lines += [f"{unit}_closed s{node}p s{node}n {SECTION}" for unit in passives.switched[node]]
    lines += [
        "",
        ".control",
        "option noinit",
    ]

    # one AC at 1 kHz and at the pole frequency for each code
    for code in codes:
        lines += [
            f"alterparam code = {code}",
            "reset",
            f"ac dec {POINTS_PER_DECADE} {LOW_HZ:g} {POLE_HZ:g}",
            "let id0 = @n.xbias.xm0.nsg13_hv_nmos[ids]",
            "let id2sat = @n.xbias.xm2v.nsg13_hv_nmos[ids]",
            "let gm2sat = @n.xbias.xm2v.nsg13_hv_nmos[gm]",
            "let gm = real(i(vop)[0])",
            f"let gm_re = real(i(vop)[{LAST}])",
            f"let gm_im = imag(i(vop)[{LAST}])",
            f"let cin = -imag(i(vip)[{LAST}]) / (2 * pi * {POLE_HZ:g})",
            "let gout = -real(i(vop2)[0])",
            f"let cout = -imag(i(vop2)[{LAST}]) / (2 * pi * {POLE_HZ:g})",
            *[f'echo "{name}_code{code} = $&{name}"' for name in CELL_VALUES],
        ]
        if code == codes[0]:
            lines += [line for node in nodes for line in (
                f"let c_{node} = -imag(i(vl{node}p)[{LAST}]) / (2 * pi * {POLE_HZ:g})",
                f'echo "c_{node} = $&c_{node}"')]
            lines += [line for node in switched_nodes for line in (
                f"let cs_{node} = -imag(i(vs{node}p)[{LAST}]) / (2 * pi * {POLE_HZ:g})",
                f'echo "cs_{node} = $&cs_{node}"')]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(bench, code):
    """Input-referred noise of one gm_cell, its output current read by noiseless sources."""
    root = bench.root
    lines = [
        f"* novagm model, gm_cell noise at code {code}",
        f'.include "{bench.header}"',
        f'.include "{bench.netlist}"',
        f'.include "{root / BIAS_FIXTURE}"',
        "",
        "* Sparse, because ngspice's .noise does not run on KLU",
        ".option sparse pivrel=1e-2",
        f".param code={code}",
        "",
        "evcmo vcmo 0 vcm 0 1",
        "vsn inn vcmo dc 0",
        "vsi inp inn dc 0 ac 1",
        "vop outp vcmo dc 0",
        "von outn vcmo dc 0",
        "xcell inp inn outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cm cm ba ba bb bb vtr en enb gm_cell",
        "",
        "* differential output current, half the difference, as a voltage",
        f"hsp sense half vop {SENSE_GAIN / 2:g}",
        f"hsn half 0 von {-SENSE_GAIN / 2:g}",
        "",
        ".control",
        "option noinit",
        f"noise v(sense) vsi dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot noise1",
        "wrdata model_noise_cell.dat inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_deck(bench, codes):
    """The whole filter at several codes in one session."""
    stimulus = [
        "vsp inp_src vcm dc 0 ac 0.5",
        "vsn inn_src vcm dc 0 ac -0.5",
    ]
    control = ["option noinit"]
    for code in codes:
        control += [
            f"alterparam code = {code}",
            "reset",
            "save v(outp) v(outn) v(inp) v(inn)",
            f"ac dec {AC_POINTS_PER_DECADE} {bench.ac_start_hz:g} {bench.ac_stop_hz:g}",
            f"wrdata model_ac_code{code}.dat v(outp)-v(outn) v(inp)-v(inn)",
            "destroy all",
        ]
    title = "novagm model, filter on transistors at codes " + ", ".join(str(code) for code in codes)
    return bench.deck(title, codes[0], stimulus, control)


OUTPUT = "out"


def switched(passives):
    return [node for node in passives.nodes if passives.switched[node]]


def loads_subcircuit(passives):
    """The ladder without its gm_cells and range_switch units, with its nodes brought out."""
    ports = [f"{node}{side}" for node in passives.nodes for side in "pn"] + list(PASSIVE_PORTS)
    # the input pins' loads sit on the driving source, which the model takes as ideal
    lines = [line for line in passives.loads
             if line.startswith(".") or not {"inp", "inn"} & set(line.lower().split()[1:])]
    body = "\n".join(lines)
    return f".subckt ladder_loads {' '.join(ports)}\n{body}\n.ends ladder_loads"


def section_subcircuit(passives):
    """One range_switch's capacitors with its plates on p and n."""
    body = "\n".join(capacitor.line() for capacitor in passives.section)
    return f".subckt {SECTION} p n\n{body}\n.ends {SECTION}"


def output_load(fixture_text):
    match = re.search(r"^\.param\s+cload\s*=\s*(\S+)", fixture_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"{FIXTURE}: no .param cload")
    value = match.group(1).lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    try:
        return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    except ValueError:
        raise BenchError(f"{FIXTURE}: cload = {value} is not a capacitance") from None


def read_block(log, nodes, codes=CODES, switched_nodes=()):
    """Fixed and switched node capacitances and each code's cell from the block deck's log."""
    names = [f"c_{node}" for node in nodes] + [f"cs_{node}" for node in switched_nodes]
    for code in codes:
        names += [f"{name}_code{code}" for name in CELL_VALUES]
    values = log_values(log, names, source="block deck log")
    capacitance = {node: values[f"c_{node}"] for node in nodes}
    sections = {node: values[f"cs_{node}"] if node in switched_nodes else 0.0 for node in nodes}
    for node in nodes:
        if not capacitance[node] > 0 or (node in switched_nodes and not sections[node] > 0):
            raise BenchError(f"node {node} reads {capacitance[node]:g} F fixed and {sections[node]:g} F switched")
    cells, checks = {}, {}
    for code in codes:
        get = lambda name: values[f"{name}_code{code}"]
        gm, gout = get("gm"), get("gout")
        if not gm > 0 or not gout > 0:
            raise BenchError(f"code {code}: Gm {gm:g} S, output conductance {gout:g} S")

        # single pole from the phase at the pole frequency
        phase = math.atan2(get("gm_im"), get("gm_re"))
        pole_hz = POLE_HZ / math.tan(-phase) if phase < 0 else math.inf
        cells[code] = model.Cell(gm=gm, adc=gm / gout, pole_hz=pole_hz, cin=get("cin"), cout=get("cout"))
        checks[code] = (get("id0") / get("id2sat"), get("gm2sat"))
    return capacitance, sections, cells, checks


def read_cell_noise(path):
    freq, (density,) = read_wrdata(path, 1)
    expected = NOISE_POINTS_PER_DECADE * round(math.log10(NOISE_STOP_HZ / NOISE_START_HZ)) + 1
    if freq.size != expected:
        raise SpiceOutputError(f"{path}: {freq.size} noise points, expected {expected}")
    return freq, density ** 2


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


class BlockModel:
    """The ladder and its cells at each code simulated so far, from block simulations."""

    def __init__(self, bench):
        self.bench = bench
        self.switched_on = model.range_on(bench.range_level)
        self.ladder_text = (bench.root / LADDER).read_text()
        self.passives = model.ladder_passives(self.ladder_text, Path(bench.netlist).read_text())
        self.load_f = output_load((bench.root / FIXTURE).read_text())
        self.units = model.units_from_netlist(self.ladder_text)
        self.nodes = self.passives.nodes
        self.ladder = None
        self.cells = {}
        self.checks = {}

    def simulate(self, codes):
        """Run the block deck for the codes not simulated yet."""
        codes = [code for code in dict.fromkeys(codes) if code not in self.cells]
        if not codes:
            return
        name = "model_block_code" + "_".join(str(code) for code in codes)
        log = self.bench.run(name, block_deck(self.bench, self.passives, self.load_f, codes))
        fixed, sections, cells, checks = read_block(log, self.nodes, codes, switched(self.passives))
        if self.ladder is None:
            check_sections(self.passives, sections)
            capacitance = {node: fixed[node] + self.switched_on * sections[node] for node in self.nodes}
            self.ladder = model.Ladder(self.nodes, self.units, capacitance)
            outputs, inputs = model.unit_counts(self.ladder)
            state = "connected" if self.switched_on else "open"
            for node in self.nodes:
                count = len(self.passives.switched[node])
                progress(f"node {node}: {capacitance[node] * 1e12:.3f} pF, from {fixed[node] * 1e12:.3f} pF of fixed "
                         f"floating, hold, wire and load capacitors and {count} switched "
                         f"section{'' if count == 1 else 's'} of {sections[node] * 1e12:.3f} pF in all, {state}, "
                         f"with {outputs[node]} unit outputs and {inputs[node]} unit inputs")
        self.cells.update(cells)
        self.checks.update(checks)
        for code in codes:
            cell = cells[code]
            progress(f"{name}: code {code}, Gm {cell.gm * 1e6:.4f} uS, Adc {20 * math.log10(cell.adc):.1f} dB, "
                     f"pole {cell.pole_hz / 1e3:.4g} kHz, Cin {cell.cin * 1e15:.1f} fF, Cout {cell.cout * 1e12:.3f} pF")

    def cell(self, code):
        self.simulate([code])
        return self.cells[code]


def check_sections(passives, sections):
    """Each node's simulated switched capacitance against its units' cap_cmim in the netlist."""
    unit_f = passives.section_capacitance()
    for node in switched(passives):
        expected = len(passives.switched[node]) * unit_f
        if abs(sections[node] / expected - 1) > SECTION_TOLERANCE:
            raise BenchError(f"node {node}: switched sections simulate at {sections[node] * 1e12:.3f} pF, "
                             f"the netlist gives {expected * 1e12:.3f} pF")


def model_fc(ladder, cell, code, reference_hz=response.REFERENCE_HZ):
    freq = np.logspace(math.log10(AC_START_HZ), math.log10(AC_STOP_HZ),
                       AC_POINTS_PER_DECADE * round(math.log10(AC_STOP_HZ / AC_START_HZ)) + 1)
    try:
        return model.corner_hz(ladder, cell, freq, reference_hz)
    except ValueError as error:
        raise BenchError(f"model at code {code}: {error}") from None


def transistor_fc(name, freq, gain, reference_hz):
    try:
        return response.corner_hz(freq, gain, reference_hz=reference_hz)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def report_codes(blocks, codes, path, reference_hz=response.REFERENCE_HZ):
    """The model's fc at each code, with the thesis law beside the simulated Gm."""
    fc = {code: model_fc(blocks.ladder, blocks.cells[code], code, reference_hz) for code in codes}
    rows = []
    for code in codes:
        cell = blocks.cells[code]
        rows.append([code, f"{cell.gm * 1e6:.6g}", f"{20 * math.log10(cell.adc):.6g}",
                     f"{cell.pole_hz / 1e3:.6g}", f"{fc[code] / 1e3:.6g}"])
    write_csv(path, ["code", "gm_us", "adc_db", "pole_khz", "fc_model_khz"], rows)

    for code in codes:
        if code not in CHECK_CODES:
            continue
        x, gm2sat = blocks.checks[code]
        law = model.thesis_gm(gm2sat, x)
        cell = blocks.cells[code]
        progress(f"code {code}: x {x:.3f}, gm2sat {gm2sat * 1e6:.3f} uS, Gm {cell.gm * 1e6:.4f} uS, "
                 f"law {law * 1e6:.4f} uS ({(law / cell.gm - 1) * 100:+.1f} %), model fc {fc[code] / 1e3:.4f} kHz")
        print(f"x_code{code} = {number(x)}")
        print(f"gm_us_code{code} = {number(cell.gm * 1e6)}")
        print(f"gm_law_us_code{code} = {number(law * 1e6)}")
        print(f"gm_law_error_pct_code{code} = {number((law / cell.gm - 1) * 100)}")
        print(f"adc_db_code{code} = {number(20 * math.log10(cell.adc))}")
        print(f"pole_khz_code{code} = {number(cell.pole_hz / 1e3)}")
        print(f"fc_code{code}_khz = {number(fc[code] / 1e3)}")
    return fc


CELL_COLUMNS = ("code", "gm_s", "adc", "pole_hz", "cin_f", "cout_f")


def write_cells(blocks, folder):
    """The block simulations' cells and node capacitors, for the records and curves."""
    write_csv(folder / "model_cells.csv", CELL_COLUMNS,
              [[code] + [f"{value:.9g}" for value in (cell.gm, cell.adc, cell.pole_hz, cell.cin, cell.cout)]
               for code, cell in sorted(blocks.cells.items())])
    write_csv(folder / "model_nodes.csv", ("node", "capacitance_f"),
              [[node, f"{value:.9g}"] for node, value in blocks.ladder.capacitance.items()])


def read_cells(folder, ladder_text):
    """Ladder and cells by code from the files that write_cells left."""
    units = model.units_from_netlist(ladder_text)
    nodes = model.node_order(units)
    try:
        with open(folder / "model_nodes.csv", newline="") as handle:
            rows = list(csv.reader(handle))
        if not rows or tuple(rows[0]) != ("node", "capacitance_f"):
            raise BenchError(f"{folder}/model_nodes.csv: header is not node,capacitance_f")
        capacitance = {node: float(value) for node, value in rows[1:]}
        with open(folder / "model_cells.csv", newline="") as handle:
            rows = list(csv.reader(handle))
        if not rows or tuple(rows[0]) != CELL_COLUMNS:
            raise BenchError(f"{folder}/model_cells.csv: header is not {','.join(CELL_COLUMNS)}")
        cells = {}
        for fields in rows[1:]:
            code, *values = fields
            gm, adc, pole_hz, cin, cout = (float(value) for value in values)
            cells[int(code)] = model.Cell(gm=gm, adc=adc, pole_hz=pole_hz, cin=cin, cout=cout)
    except (OSError, ValueError) as error:
        raise BenchError(f"{folder}: {error}") from None
    if set(capacitance) != set(nodes) or not all(value > 0 for value in capacitance.values()):
        raise BenchError(f"{folder}/model_nodes.csv: nodes {sorted(capacitance)}, expected {sorted(nodes)}")
    if not cells or not all(cell.gm > 0 and cell.adc > 0 for cell in cells.values()):
        raise BenchError(f"{folder}/model_cells.csv: no cells, or a cell without gain")
    return model.Ladder(nodes, units, capacitance), cells


def where(bench):
    return (f"corner {bench.corner or 'unnamed'}, range {bench.range_level:g} "
            f"({bench.fscale * TRIM_TARGET_HZ / 1e3:g} kHz), decks in {bench.workdir}")


def run_codes(every_code):
    bench = Bench("model_codes")
    progress(f"model_codes bench, {where(bench)}")
    bench.check_sources()
    blocks = BlockModel(bench)
    codes = list(CODES if every_code else CHECK_CODES)
    blocks.simulate(codes)
    fc = report_codes(blocks, codes, bench.workdir / "model_codes.csv", response.REFERENCE_HZ * bench.fscale)
    write_cells(blocks, bench.workdir)
    if every_code:
        steps = [(fc[code] / fc[code - 1] - 1) * 100 for code in codes[1:]]
        print(f"min_step_pct = {number(min(steps))}")
    return 0


def trim_model(blocks, fscale):
    """The trim procedure on the model at the range's frequencies, simulating each code that it asks for."""
    def level(code, freq_hz):
        value = model.gain_db(blocks.ladder, blocks.cell(code), freq_hz)
        progress(f"model level: code {code}, {freq_hz:g} Hz, {value:.4f} dB")
        return value

    return trim(level, fscale)


def run_check():
    bench = Bench("model")
    progress(f"model bench, {where(bench)}")
    bench.check_sources()
    blocks = BlockModel(bench)
    blocks.simulate(CHECK_CODES)
    reference_hz = response.REFERENCE_HZ * bench.fscale
    noise_high_hz = model.NOISE_HIGH_HZ * bench.fscale

    # trim on the model at the range's frequencies
    result = trim_model(blocks, bench.fscale)
    picked = result.code
    cell = blocks.cell(picked)
    codes = list(dict.fromkeys(CHECK_CODES + (picked,)))
    fc = report_codes(blocks, sorted(blocks.cells), bench.workdir / "model_codes.csv", reference_hz)
    write_cells(blocks, bench.workdir)
    progress(f"trim on the model: code {picked}, model fc {fc[picked] / 1e3:.4f} kHz")

    # cell noise at the picked code, then the filter's
    bench.run("model_noise", noise_deck(bench, picked))
    freq, density = read_cell_noise(bench.workdir / "model_noise_cell.dat")
    white, flicker = model.fit_noise(freq, density, model.NOISE_LOW_HZ, noise_high_hz)
    band = (freq >= model.NOISE_LOW_HZ) & (freq <= noise_high_hz)
    fit_error = np.max(np.abs((white + flicker / freq[band]) / density[band] - 1)) * 100
    cell.noise_white, cell.noise_flicker = white, flicker
    noise_v = model.integrated_noise(blocks.ladder, cell, model.NOISE_LOW_HZ, noise_high_hz)
    progress(f"cell noise at code {picked}: white {math.sqrt(white) * 1e9:.1f} nV/rtHz, "
             f"flicker corner {flicker / white:.0f} Hz, fit within {fit_error:.1f} %")
    spectrum = np.logspace(math.log10(NOISE_START_HZ), math.log10(NOISE_STOP_HZ),
                           NOISE_POINTS_PER_DECADE * 4 + 1)
    density_filter = model.input_noise_density(blocks.ladder, cell, spectrum)
    write_csv(bench.workdir / "model_noise.csv", ["freq_hz", "model_nv_rthz"],
              [[f"{f:.6g}", f"{math.sqrt(d) * 1e9:.6g}"] for f, d in zip(spectrum, density_filter)])

    # the filter on transistors at the check codes and the picked code
    bench.run("model_ac", ac_deck(bench, codes))
    fc_transistor = {}
    for code in codes:
        name = f"model_ac_code{code}"
        freq_ac, gain = bench.read_ac(name)
        fc_transistor[code] = transistor_fc(name, freq_ac, gain, reference_hz)
    errors = {code: (fc[code] / fc_transistor[code] - 1) * 100 for code in codes}
    rows = []
    for code in codes:
        progress(f"code {code}: model {fc[code] / 1e3:.4f} kHz, transistors {fc_transistor[code] / 1e3:.4f} kHz, "
                 f"{errors[code]:+.2f} %")

    # write the picked code last even where it is a check code, since the curves read it there
    for code in CHECK_CODES + (picked,):
        rows.append([code, f"{fc[code] / 1e3:.6g}", f"{fc_transistor[code] / 1e3:.6g}", f"{errors[code]:.6g}"])
    write_csv(bench.workdir / "model_check.csv", ["code", "fc_model_khz", "fc_transistor_khz", "error_pct"], rows)

    for code in CHECK_CODES:
        print(f"fc_error_pct_code{code} = {number(errors[code])}")
    print(f"fc_error_pct_picked = {number(errors[picked])}")
    print(f"fc_error_pct = {number(max(abs(error) for error in errors.values()))}")
    print(f"code = {picked}")
    print(f"fc_trimmed_khz = {number(fc[picked] / 1e3)}")
    print(f"fc_transistor_trimmed_khz = {number(fc_transistor[picked] / 1e3)}")
    print(f"gain_{reference_hz / 1e3:g}k_db = {number(model.gain_db(blocks.ladder, cell, reference_hz))}")
    print(f"vn_uv = {number(noise_v * 1e6)}")
    print(f"noise_white_nv_rthz = {number(math.sqrt(white) * 1e9)}")
    print(f"noise_corner_hz = {number(flicker / white)}")
    print(f"noise_fit_error_pct = {number(fit_error)}")
    return 0


def model_errors(function):
    """Run a bench with the netlist reader's failures as bench failures."""
    try:
        return function()
    except model.ModelError as error:
        raise BenchError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novagm.bench_model",
                                     description="Ladder model from block simulations of gm_cell, bias_core and trim_dac.")
    parser.add_argument("mode", choices=("check", "codes"),
                        help="check: model against the filter on transistors, trim and noise on the model; "
                             "codes: the model's fc at codes 0, 16 and 31 from block simulations alone")
    parser.add_argument("--every-code", action="store_true", help="codes: all 32 codes, for the curves")
    arguments = parser.parse_args(argv)
    if arguments.mode == "check":
        return main_guard(lambda: model_errors(run_check))
    return main_guard(lambda: model_errors(lambda: run_codes(arguments.every_code)))


if __name__ == "__main__":
    sys.exit(main())
