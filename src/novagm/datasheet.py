"""Datasheet from sign-off runs"""

import argparse
import hashlib
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .results import MODEL_ROWS, ResultsError, has_limit, is_range_row, read_values
from .spiceout import SpiceOutputError, read_log_values
from .worst import margin, worst

KIT = "ihp-sg13g2"
SUPPLY_V = 3.3
ORDER = 3
FULL_SCALE_RMS_V = 0.354
PUBLISHED_FOM_J = (2e-13, 4e-13)
TYPICAL = "tt"
SAMPLE = re.compile(r"(\S+) sample (\d+)")
SETTING = re.compile(r"\w+=[-+0-9.eE]+")
DRIFT_LOG = Path("drift") / TYPICAL / "command.log"
DRIFT_FIGURES = ("drift_pct", "fc27_khz", "fc_cold_khz", "fc_hot_khz")
# printed to six digits, so the percentages agree to about 1e-3 %
DRIFT_TOLERANCE_PCT = 0.01

# files that name an installed kit's version or commit, most specific first
VERSION_FILES = (".config/nodeinfo.json", "VERSION", "version", ".version", "COMMIT", "commit", "SOURCES")

CURVES = (
    ("response_curves.png", "Magnitude response at codes 0, 16, 31 and the trimmed code, at tt."),
    ("response_ranges.png", "Magnitude response of the 10 kHz and 20 kHz ranges, each at its own trimmed code, at tt."),
    ("fc_codes.png", "Corner frequency against the trim code at the five corners, transistors beside the model."),
    ("noise_density.png", "Input-referred noise density at the trimmed code at tt, transistors beside the model."),
    ("wakeup.png", "Wake-up from power-down at tt, with the output common mode, vcm and the supply current."),
)
DRAWINGS = (
    ("gm_cell_schematic.png", "gm_cell, the triode transconductor with its common-mode loop and boosters, drawn by xschem (make schematic-png)."),
    ("bias_core_schematic.png", "bias_core, which makes vcm and the bias lines from the reference current, drawn by xschem (make schematic-png)."),
    ("trim_dac_schematic.png", "trim_dac, which sets the current ratio x from trim4..trim0, drawn by xschem (make schematic-png)."),
    ("range_switch_schematic.png", "range_switch, one switched 7.8 pF section of a ladder node with its gates, ties and range inverter, drawn by xschem (make schematic-png)."),
    ("gm_cell_layout.png", "gm_cell layout, drawn in Magic by layout/gm_cell.tcl and plotted by make layout-png."),
)


class DatasheetError(Exception):
    """A run, the configuration or the kit could not be read, or they disagree."""


@dataclass
class Run:
    view: str
    values: list
    stamp: str
    verdict: str
    items: dict


@dataclass
class Drift:
    """fc of the drift bench at tt, with the code trimmed at 27 C."""
    fc27_khz: float
    cold_khz: float
    hot_khz: float
    cold_pct: float
    hot_pct: float


@dataclass
class Group:
    """One row's figures in one view."""
    low: float = None
    typical: float = None
    high: float = None
    worst: tuple = None
    misses: list = None
    count: int = 0
    reason: str = None
    state: str = "met"


# Configuration

def read_config(path, root):
    """Corners, spec rows, kit and the limits file of a configuration and its includes."""
    path = Path(path)
    try:
        data = tomllib.loads((Path(root) / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    config = {"corners": [], "specs": [], "kit": data.get("kit"), "limits": None}

    # included files first, as the sign-off adds them up
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(include, root)
        config["corners"] += inner["corners"]
        config["specs"] += inner["specs"]
        config["kit"] = config["kit"] or inner["kit"]
        config["limits"] = config["limits"] or inner["limits"] or include
    config["corners"] += data.get("corner", [])
    config["specs"] += data.get("spec", [])
    if data.get("corner"):
        config["limits"] = str(path)
    return config


def check_config(config):
    if not config["corners"]:
        raise DatasheetError("the configuration has no corners")
    if TYPICAL not in [corner["name"] for corner in config["corners"]]:
        raise DatasheetError(f"the configuration has no corner {TYPICAL}")
    names = [spec["name"] for spec in config["specs"]]
    missing = sorted({source for source in MODEL_ROWS.values() if source not in names})
    if missing:
        raise DatasheetError(f"model rows not in the configuration: {', '.join(missing)}")
    for row in list(MODEL_ROWS) + ["supply_current", "fc_drift"]:
        if row not in names:
            raise DatasheetError(f"row {row} not in the configuration")


# Runs

def read_report(path):
    """Verdict and spec items of the report.json beside a run's spec folder."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        verdict = data["verdict"]
        items = {item["name"]: item for item in data["checks"]["spec"]["items"]}
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path}: no verdict")
    return verdict, items


def read_run(view, values_path, stamp, corners, names):
    values_path = Path(values_path)
    try:
        values = read_values(values_path)
    except ResultsError as error:
        raise DatasheetError(str(error)) from None

    # every row must be in the configuration, every place a corner or a mismatch sample at one
    for row, where, value, unit, netlist in values:
        if row not in names:
            raise DatasheetError(f"{values_path}: row {row} is not in the configuration")
        corner = corner_of(where)
        if corner not in corners:
            raise DatasheetError(f"{values_path}: row {row} at unknown place {where!r}")

    verdict, items = read_report(values_path.parent.parent / "report.json")
    return Run(view, values, stamp, verdict, items)


def read_drift(values_path, run):
    """fc at 27, -20 and 85 C from the drift bench's log at tt in the run's own folder."""
    path = Path(values_path).parent / DRIFT_LOG
    try:
        found = read_log_values(path, DRIFT_FIGURES)
    except SpiceOutputError as error:
        raise DatasheetError(str(error)) from None
    for name in DRIFT_FIGURES[1:]:
        if found[name] <= 0:
            raise DatasheetError(f"{path}: {name} = {found[name]:g} is not a frequency")
    fc27 = found["fc27_khz"]
    cold_pct = (found["fc_cold_khz"] - fc27) / fc27 * 100
    hot_pct = (found["fc_hot_khz"] - fc27) / fc27 * 100

    # refuse a log that is not the one behind the run's fc_drift value
    row_values = [value for row, where, value, unit, netlist in run.values if row == "fc_drift" and is_typical(where)]
    if len(row_values) != 1:
        raise DatasheetError(f"{run.view} run: {len(row_values)} values of fc_drift at {TYPICAL}, expected 1")
    if abs(found["drift_pct"] - row_values[0]) > DRIFT_TOLERANCE_PCT:
        raise DatasheetError(f"{path}: drift_pct = {found['drift_pct']:g}, but the run's fc_drift at {TYPICAL}"
                             f" is {row_values[0]:g}")
    larger = max(cold_pct, hot_pct, key=abs)
    if abs(found["drift_pct"] - larger) > DRIFT_TOLERANCE_PCT:
        raise DatasheetError(f"{path}: drift_pct = {found['drift_pct']:g} is not the larger deviation of"
                             f" {cold_pct:+.4g} % and {hot_pct:+.4g} %")
    return Drift(fc27, found["fc_cold_khz"], found["fc_hot_khz"], cold_pct, hot_pct)


def corner_of(where):
    """Corner of a place: CORNER, CORNER sample N, or CORNER with settings such as range=1."""
    sample = SAMPLE.fullmatch(where)
    if sample:
        return sample.group(1)
    words = where.split()
    if not words or not all(SETTING.fullmatch(word) for word in words[1:]):
        return None
    return words[0]


def is_typical(where):
    return corner_of(where) == TYPICAL and not SAMPLE.fullmatch(where)


def short_reason(text):
    """First clause of a report's text, which leaves out log names and paths."""
    clause = re.split(r"[:;]", text or "", maxsplit=1)[0].strip()
    if not clause or "/" in clause or "`" in clause:
        return None
    return clause


def reported(reason):
    return f"its run reports ``{reason}``" if reason else "its run's report gives the reason"


# Figures

def pick_typical(found, low, high):
    at_typical = [(value, where) for value, where in found if is_typical(where)]
    if not at_typical:
        return None
    if low is None and high is None:
        return max(at_typical, key=lambda pair: abs(pair[0]))[0]
    return worst(at_typical, low, high)[0]


def group_figures(name, run, judge, pick=None):
    """Figures of row name in a run, judged by the limits of judge.

    pick holds the limits that choose the typical and worst values, those of
    judge where it is not given. A row with no value must be explained by the
    run's report, and a report that passes a missed row is refused.
    """
    pick = pick or judge
    low, high = pick.get("min"), pick.get("max")
    found = [(value, where) for row, where, value, unit, netlist in run.values if row == name]
    item = run.items.get(name)
    status = item.get("status") if item else None
    if status not in (None, "pass", "fail", "error"):
        raise DatasheetError(f"{run.view} run: row {name} has status {status!r} in its report")

    # no value: only a row that the report marks as not judged
    if not found:
        if status not in ("fail", "error"):
            raise DatasheetError(f"{run.view} run: row {name} has no value and its report does not say why")
        return Group(state="no value", reason=short_reason(item.get("text")))

    group = Group(low=min(value for value, _ in found), high=max(value for value, _ in found),
                  typical=pick_typical(found, low, high), count=len(found), misses=[])
    if low is not None or high is not None:
        group.worst = worst(found, low, high)
    if has_limit(judge):
        group.misses = [(value, where) for value, where in found
                        if margin(value, judge.get("min"), judge.get("max")) < 0]
        if group.misses:
            group.state = "missed"

    # the report must agree with the values
    if status == "pass" and group.misses:
        raise DatasheetError(f"{run.view} run: row {name} passes in its report but misses at {group.misses[0][1]}")
    if status == "fail" and not group.misses:
        group.state = "failed"
        group.reason = short_reason(item.get("text"))
    if status == "error":
        group.state = "incomplete"
        group.reason = short_reason(item.get("text"))
    return group


def row_groups(spec, schematic, extracted, specs):
    groups = {"schematic": group_figures(spec["name"], schematic, spec),
              "extracted layout": group_figures(spec["name"], extracted, spec)}
    source = MODEL_ROWS.get(spec["name"])
    groups["model"] = group_figures(source, extracted, specs[source], pick=spec) if source else None
    return groups


def places_text(misses, count):
    places = [where for _, where in misses]
    if len(places) > 3:
        return f"{len(places)} of {count} places"
    if len(places) > 1:
        return ", ".join(places[:-1]) + " and " + places[-1]
    return places[0]


def status_text(spec, groups):
    if not has_limit(spec):
        return "reported"
    parts = []
    for view, group in groups.items():
        if group is None:
            continue
        if group.state == "missed":
            parts.append(f"missed at {places_text(group.misses, group.count)} ({view})")
        elif group.state != "met":
            parts.append(f"{group.state} ({view})")
    text = "; ".join(parts) or "met"
    return f"stretch goal, {text}" if spec.get("stretch") else text


# Text

def escape(text):
    """Free text from a configuration or a command line, with reStructuredText markup characters escaped."""
    text = re.sub(r"([|*`\\])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_words(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"{low:g} or more"
    if high is not None:
        return f"{high:g} or less"
    return "none"


def limit_sentence(spec):
    """Limit with its unit after the number, as in 12.5 kHz or more."""
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"{low:g}{unit} or more"
    if high is not None:
        return f"{high:g}{unit} or less"
    return "no limit"


def group_cells(group, modelled=True):
    if not modelled:
        return [("no model figure", 3)]
    if group.state == "no value":
        return [("no value", 3)]
    return [number(group.low), number(group.typical), number(group.high)]


def grid_table(header, body, widths=None):
    """reStructuredText grid table. A cell is a text or (text, columns spanned)."""
    rows = [[cell if isinstance(cell, tuple) else (cell, 1) for cell in row] for row in header + body]
    columns = sum(span for _, span in rows[0])
    if any(sum(span for _, span in row) != columns for row in rows):
        raise ValueError("rows of the table span different numbers of columns")
    widths = list(widths or [1] * columns)

    # widen the columns to the single cells, then to the spanned ones
    for row in rows:
        start = 0
        for text, span in row:
            lines = text.split("\n")
            if span == 1:
                widths[start] = max(widths[start], *(len(line) for line in lines))
            start += span
    for row in rows:
        start = 0
        for text, span in row:
            room = sum(widths[start:start + span]) + 3 * (span - 1)
            need = max(len(line) for line in text.split("\n"))
            if need > room:
                widths[start + span - 1] += need - room
            start += span

    def edges(row):
        found, start = set(), 0
        for _, span in row:
            found.add(start)
            start += span
        return found

    def border(above, below, fill):
        cuts = (edges(above) if above else set()) | (edges(below) if below else set()) | {0}
        line = ""
        for index, width in enumerate(widths):
            line += ("+" if index in cuts else fill) + fill * (width + 2)
        return line + "+"

    def content(row):
        cells, start = [], 0
        for text, span in row:
            room = sum(widths[start:start + span]) + 3 * (span - 1)
            cells.append((text.split("\n"), room))
            start += span
        height = max(len(lines) for lines, _ in cells)
        out = []
        for index in range(height):
            line = "|"
            for lines, room in cells:
                text = lines[index] if index < len(lines) else ""
                line += f" {text.ljust(room)} |"
            out.append(line)
        return out

    lines = [border(None, rows[0], "-")]
    for index, row in enumerate(rows):
        lines += content(row)
        below = rows[index + 1] if index + 1 < len(rows) else None
        fill = "=" if index == len(header) - 1 else "-"
        lines.append(border(row, below, fill))
    return "\n".join(lines)


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def performance_table(specs, rows, schematic, extracted):
    header = [
        ["Row", "Unit", "Limit", ("Schematic", 3), ("Extracted layout", 3), ("Model", 3), "Status"],
        ["", "", "", "Min", "Typ", "Max", "Min", "Typ", "Max", "Min", "Typ", "Max", ""],
    ]
    body = []
    for spec in rows:
        groups = row_groups(spec, schematic, extracted, specs)
        line = [spec["name"], spec.get("unit", ""), limit_words(spec)]
        line += group_cells(groups["schematic"]) + group_cells(groups["extracted layout"])
        line += group_cells(groups["model"], modelled=groups["model"] is not None)
        line.append("\n".join(textwrap.wrap(status_text(spec, groups), 34)))
        body.append(line)
    return grid_table(header, body)


def shortfalls(specs, rows, schematic, extracted):
    """Sentences on every row that is not met, stretch goals last."""
    binding, stretch = [], []
    for spec in rows:
        if not has_limit(spec):
            continue
        groups = row_groups(spec, schematic, extracted, specs)
        parts = []
        for view, group in groups.items():
            if group is None or group.state == "met":
                continue
            if group.state == "missed":
                value, where = group.worst
                unit = f" {spec['unit']}" if spec.get("unit") else ""
                parts.append(f"The {view} reads {value:.4g}{unit} at {where}.")
            elif group.state == "no value":
                parts.append(f"The {view} gives no value, and {reported(group.reason)}.")
            elif group.state == "failed":
                parts.append(f"The {view} meets the limit by its values, but its run fails the row,"
                             f" and {reported(group.reason)}.")
            else:
                parts.append(f"The {view} has values from part of its runs only, and {reported(group.reason)}.")
        if not parts:
            continue
        limit = limit_sentence(spec)
        if spec.get("stretch"):
            stretch.append(wrap(f"- The stretch goal {spec['name']} ({limit}) is not reached. " + " ".join(parts), "  "))
        else:
            binding.append(wrap(f"- Row {spec['name']} ({limit}) is not met. " + " ".join(parts), "  "))
    if not binding:
        binding.append("- Every binding row is met on the schematic, on the extracted layout and on the model.")
    return "\n".join(binding + stretch)


def where_judged(spec, corners):
    if spec.get("samples"):
        names = spec.get("corners") or [TYPICAL]
        return f"On {spec['samples']} mismatch samples at {', '.join(names)}"
    names = spec.get("corners") or corners
    if len(names) == len(corners):
        return "At the five corners" if len(names) == 5 else "At every corner"
    return f"At {', '.join(names)} only"


def settings_text(at):
    """Words for a row's pin settings, such as {"range": 1}."""
    parts = []
    for name, value in at.items():
        values = value if isinstance(value, list) else [value]
        parts.append(f"{name} = " + ", ".join(f"{item:g}" for item in values))
    return "with " + " and ".join(parts)


def definitions_table(specs, rows, corners):
    body = []
    for spec in rows:
        about = spec.get("about", "")
        source = MODEL_ROWS.get(spec["name"])
        if source:
            about += f". The model figure is the row {source}"
        judged = where_judged(spec, corners)
        if spec.get("at"):
            judged += ", " + settings_text(spec["at"])
        if spec.get("reason"):
            judged += f", because {spec['reason']}"
        body.append([spec["name"], escape(about.rstrip(".") + "."), escape(judged + ".")])
    return list_table(["Row", "What is measured", "Where"], body)


def corner_table(config):
    body = []
    for corner in config["corners"]:
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        body.append([corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}", passives])
    return list_table(["Corner", "MOS", "Supply (V)", "Temperature (C)", "Resistors, capacitors, HBT"], body)


def figure_of_merit(extracted, specs):
    """FOM = P / (N fc DR) from the typical values of the extracted run."""
    figures = {}
    for row in ("supply_current", "fc_trimmed", "noise"):
        group = group_figures(row, extracted, specs[row])
        if group.typical is None:
            raise DatasheetError(f"extracted run: no {TYPICAL} value of {row} for the figure of merit")
        figures[row] = group.typical
    power_w = figures["supply_current"] * 1e-6 * SUPPLY_V
    fc_hz = figures["fc_trimmed"] * 1e3
    dynamic_range = FULL_SCALE_RMS_V / (figures["noise"] * 1e-6)
    fom_j = power_w / (ORDER * fc_hz * dynamic_range)
    return {"power_uw": power_w * 1e6, "fc_khz": figures["fc_trimmed"], "noise_uv": figures["noise"],
            "dr_db": 20 * math.log10(dynamic_range), "fom_j": fom_j}


def fom_table(fom):
    body = [
        ["P, supply current at tt times 3.3 V", f"{fom['power_uw']:.4g} uW"],
        ["N, filter order", f"{ORDER}"],
        ["fc, trimmed corner frequency at tt", f"{fom['fc_khz']:.4g} kHz"],
        ["Input-referred noise at tt, 100 Hz to 10 kHz", f"{fom['noise_uv']:.4g} uV rms"],
        ["DR, 0.354 V rms over the noise", f"{fom['dr_db']:.1f} dB"],
        ["FOM = P / (N fc DR)", f"{fom['fom_j']:.2e} J"],
    ]
    return list_table(["Quantity", "Value"], body)


# Kit

def kit_version(pdk_root, kit):
    """Version of the installed kit, with a digest of its ngspice models."""
    if not pdk_root:
        raise DatasheetError("PDK_ROOT is not set")
    folder = Path(pdk_root) / kit
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: kit not installed")

    # a version or commit file, else the newest entry of the changelog
    version = None
    for name in VERSION_FILES:
        path = folder / name
        if path.is_file() and path.read_text(errors="replace").strip():
            text = path.read_text(errors="replace").strip()
            if name.endswith(".json"):
                try:
                    data = json.loads(text)
                except ValueError:
                    raise DatasheetError(f"{path}: not JSON") from None
                text = str(data.get("commit") or data.get("version") or "")
                if not text:
                    continue
            version = f"{name} {text.splitlines()[0].strip()}"
            break
    changelog = folder / "CHANGELOG.md"
    if version is None and changelog.is_file():
        for line in changelog.read_text(errors="replace").splitlines():
            if line.startswith("## "):
                version = f"no version or commit file, newest entry of CHANGELOG.md {line[3:].strip()}"
                break
    if version is None:
        raise DatasheetError(f"{folder}: no version file, commit file or changelog entry")

    models = folder / "libs.tech" / "ngspice" / "models"
    files = sorted(path for path in models.glob("*") if path.is_file()) if models.is_dir() else []
    if not files:
        raise DatasheetError(f"{models}: no model files")
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return f"{version}, ngspice models sha256 {digest.hexdigest()[:16]}"


# Document

TEMPLATE = """\
.. Generated by python3 -m novagm.datasheet from the sign-off runs named under
   its tables. Do not edit: change the generator or the runs, and generate it again.

novagm datasheet
================

novagm is a fully differential third-order Butterworth gm-C low-pass filter
for the anti-aliasing stage of a wearable ECG and heart-sound front end. It is
built on IHP SG13G2 with the sg13_hv MOS devices, runs from 3.0 to 3.6 V over
-20 to 85 C, and has a corner frequency of 10.0 kHz that you set in production
with a 5-bit trim code. A second range of 20.0 kHz, selected by the range
pin, serves sensors that need the whole audio band. A power-down pin turns it
off between acquisition bursts.

Ten identical triode transconductors (gm_cell) and three floating MIM
capacitors form a doubly terminated LC ladder. Gm of every cell is tuned by the
current ratio x = ID0/ID2sat of the triode transconductor in "Optimisation
Method for Continuous CMOS Filters" (B. Stefanelli, section 3.2), which
trim_dac sets from the trim pins. bias_core makes vcm and the bias lines from
the reference current.

::

                  +-------------------------- ladder ---------------------------+
     inp, inn --->| Gin x2 --> node 1 (2 Cu) <-- G12 / G21 --> node 2 (2 Cu)     |
                  |            GRs x2               G23 / G32 --> node 3 (Cu) ---|---> outp, outn
                  |                                               GRL           |
                  +---------------^---------------------------------------------+
                                  | vcm vd2 vtn vbp vbpc vbf, shared by ten gm_cell
     iref -------> bias_core <--- vd2 --- trim_dac <--- trim4..trim0
     en ---------> bias_core, trim_dac, ladder          vcm ---> pin vcm

The schematics of the four cells and the layout of gm_cell are at the end of
this datasheet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Load or source
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V analog supply and ground
     - the supply current of the performance table
   * - inp, inn
     - input
     - differential input, 1 Vpp differential full scale
     - drive with the common mode of vcm (the testbenches drive each side through 1 kohm)
   * - outp, outn
     - output
     - differential output
     - 2 pF to vss per side within 10 %, the same in trim and in use, no resistive load
   * - vcm
     - output
     - common-mode reference for your driving stage
     - up to 20 pF, no DC load
   * - iref
     - input
     - reference current
     - 2 uA into the pin (the testbenches use a 2 uA source with 100 Mohm and 1 pF in parallel)
   * - en
     - input
     - 1 (vdd) runs, 0 (vss) powers down
     - CMOS level (the testbenches drive it through 1 kohm)
   * - trim4..trim0
     - input
     - corner frequency code, trim4 the MSB, fc rises with the code
     - static CMOS levels (the testbenches drive them through 1 kohm)
   * - range
     - input
     - 0 (vss) selects the 10.0 kHz range, 1 (vdd) the 20.0 kHz range
     - static CMOS level, driven to a rail whenever en is high (the testbenches drive it through 1 kohm)

Operating conditions
--------------------

The filter is specified from 3.0 to 3.6 V and from -20 to 85 C, with the pin
loads above. Unless its definition says otherwise, every row of the performance
table is judged at the corners below. The slow and cold corner bounds headroom,
the fast and hot corner bounds leakage and current, and the slow and hot and the
fast and cold corners bound fc at a fixed code. The table is read from
{limits}.

{corners}

Input common mode
-----------------

Drive inp and inn with the common mode of the vcm pin, for example by
referring your driving stage to vcm. The passband gain moves by 0.034 dB at most
while the input common mode lies between vcm - 60 mV and vcm + 30 mV, and fc
moves by under 0.001 %. This window was measured on the schematic with the input_cm
bench at the four crossings of supply, temperature and passives that no corner
of the table covers (``signoff sim -j 1 --samples 0
signoff/crossings/crossings.toml input_cm --corner CROSSING`` at commit
8cff9c3, design notes,
sections "Input common mode" and "Crossings"). The level of vcm at tt can be
read from the wake-up curve below.

Setting the corner frequency
----------------------------

trim4..trim0 set fc, and fc rises with the code. The code is not stored in the
filter, so you must keep the pins driven while the filter is in use and across
power-down. The code is picked in production from the output level of six sine
tones, with the outputs loaded as in use:

#. Apply 1 kHz at code 16 and take its level as the reference. The target is
   3.01 dB below the reference.
#. Apply 10 kHz at code 16. If the level is below the target, fc is low and
   the code goes up by 8, otherwise it goes down by 8.
#. Repeat at 10 kHz with steps of 4, 2 and 1, then measure once more at the
   code reached. That gives five 10 kHz levels.
#. Take the change of level per code from the last two levels. Of the last
   code and its two neighbours, pick the one whose estimated 10 kHz level lies
   closest to the target, at 0.13 dB of level for 1 % of fc.

The trim bench runs this procedure on the transistors with tones of 25 mV
peak per side, each projected after 0.3 ms of settling, and then checks fc at
the picked code by AC analysis with 1.8 pF and 2.2 pF per output. Its results
are the rows fc_trimmed and fc_trimmed_mismatch.

{trim_temperature}

Each range is trimmed on its own with the same procedure. For the 20 kHz range,
hold range high and double every frequency: the reference is taken at 2 kHz and
the bisection runs at 20 kHz. Store both codes and apply the code of the range
in use. The two codes lie close together, and the row range20_fc_shared_code
gives fc in the 20 kHz range at the 10 kHz range's code, for applications that
store one code only.

Power-down and wake-up
----------------------

Pull en low to power the filter down. Every bias line goes to a rail, the
ladder nodes, the outputs and vcm are held at vss, and the iref pin is
disconnected from the bias. The testbenches switch the reference current off
with en, and you should do the same. The supply current in power-down is the
row pd_current, which leaves out the reference input.

Raise en and the reference current together to wake the filter. It is ready
when the output common mode and vcm are within 10 mV of their final levels and
every bias current is within 2 %, which takes the time of the row wakeup. That
row is measured at code 0 from the power-down state.

The 20 kHz range
----------------

With range high, half of the capacitance of every ladder node is disconnected,
so fc doubles while the transconductors, the bias, the supply current, full
scale and linearity stay those of the 10 kHz range. Each disconnected section
is a floating MIM capacitor whose plates are then tied to vcm, so that it never
floats and keeps no charge. The range pin drives a local inverter in each
section that is powered only while en is high, so a range pin left between the
rails draws no current in power-down. While the filter runs, drive range to a
rail.

You can change the range while the filter runs. The output common mode returns
within 10 mV, and the differential output settles to the steady response of
the new range within 1 % of full scale, in the times of the rows
range_change_cm and range_change_settle, in both directions. Changing from 20
to 10 kHz halves the differential voltage of the nodes, which the ladder then
settles over a few periods of fc.

The rows of the 20 kHz range are judged with range high at every corner, and
run what the range adds: the trim, fc at codes 0, 16 and 31, and no mismatch
sweep, since the trim DAC is shared with the 10 kHz range. Min, typ and max
are read as in the performance table below.

{range_performance}

The rows of the 20 kHz range are defined as follows.

{range_definitions}

Performance
-----------

Min and max are taken over the corners where a row is judged, or over the
mismatch samples for the rows that are judged on them, which then have no
typical value. Typ is the value at tt, and where a bench reads several values
there (codes, loads or nodes), the one nearest its limit. The model figures
come from the model rows of the extracted run. A row is met when every value
of the schematic and extracted runs, and of a model row with a limit of its
own, lies inside its limit. Stretch goals and reported rows gate nothing.

{performance}

{shortfalls}

{stamps}

The rows are defined as follows.

{definitions}

Figure of merit
---------------

The figure of merit FOM = P / (N fc DR) is computed from the typical values of
the extracted run. P is the supply current times 3.3 V, N the filter order, fc
the trimmed corner frequency, and DR the dynamic range, the rms value of the
1 Vpp differential full-scale input (0.354 V) over the input-referred noise.
Where the supply current row has several readings at tt, the larger one is
used.

{fom}

{fom_run}

The published figure of a triode gm-C bio-signal filter of the same role is
about {published_low:.0e} to {published_high:.0e} J ("A Low-Power 84-dB Dynamic-Range Tunable Gm-C Filter
for Bio-Signal Acquisition", Lu, Yang, Jahan and Holleman).
novagm's figure is {fom_ratio} times the upper end of that range.

Curves
------

Each curve is drawn by ``make plots`` from its own ``signoff sim`` runs, and
the note under each plot names the runs, the corner, the commit, and whether
the curve comes from the transistors of the schematic or the extracted layout,
or from the model.

{curves}

Schematics and layout
---------------------

{drawings}

Kit
---

{kit}
"""


def wrap(text, indent=""):
    return textwrap.fill(text, 79, subsequent_indent=indent, break_on_hyphens=False, break_long_words=False)


def stamps_text(schematic, extracted):
    entries = [
        f"- Schematic: {escape(schematic.stamp)}, verdict SIGNOFF {schematic.verdict}. All four cells are"
        " simulated from their schematics.",
        f"- Extracted layout: {escape(extracted.stamp)}, verdict SIGNOFF {extracted.verdict}. gm_cell is"
        " simulated from its extracted layout in the ladder, bias_core, trim_dac and range_switch from their"
        " schematics.",
        "- Model: the model rows of the extracted run.",
    ]
    return "\n".join(wrap(entry, "  ") for entry in entries)


def kit_text(kit):
    return wrap(f"The runs were made on IHP SG13G2 as installed when this datasheet was generated ({kit})."
                " The digest covers every file of the kit's ngspice models, so that a change of models"
                " shows even where the version does not.")


def trim_temperature_text(drift, extracted):
    return wrap(
        "The rows fc_trimmed and fc_trimmed_mismatch hold at the temperature and supply at which you run the"
        " trim. A code trimmed at 27 C and then held moves fc as the row fc_drift gives, so run the trim at the"
        " temperature of use. With the code trimmed at 27 C and 3.3 V on typical transistors, fc on the"
        f" extracted layout is {drift.fc27_khz:.4g} kHz at 27 C, {drift.cold_khz:.4g} kHz at -20 C"
        f" ({drift.cold_pct:+.4g} %) and {drift.hot_khz:.4g} kHz at 85 C ({drift.hot_pct:+.4g} %). These figures"
        f" come from the drift bench at {TYPICAL} in the extracted run, {escape(extracted.stamp)}. Across the"
        " supply range fc moves far less, as the row fc_supply gives.")


def figures_text(entries):
    blocks = []
    for name, caption in entries:
        blocks.append(f".. figure:: {name}\n   :width: 90 %\n\n   {caption}")
    return "\n\n".join(blocks)


def check_images(folder):
    missing = [name for name, _ in DRAWINGS + CURVES if not (Path(folder) / name).is_file()]
    if missing:
        raise DatasheetError(f"images not found in {folder}: {', '.join(missing)}")


def table_rows(specs_list):
    """Rows of the main table: every row but the model rows that stand in a model column and the range rows."""
    hidden = set(MODEL_ROWS.values())
    return [spec for spec in specs_list if spec["name"] not in hidden and not is_range_row(spec)]


def range_rows(specs_list):
    """Rows of the 20 kHz range and of the range pin."""
    rows = [spec for spec in specs_list if is_range_row(spec)]
    if not rows:
        raise DatasheetError("the configuration has no rows of the 20 kHz range")
    return rows


def render(config, schematic, extracted, drift, kit):
    specs = {spec["name"]: spec for spec in config["specs"]}
    rows = table_rows(config["specs"])
    second = range_rows(config["specs"])
    corners = [corner["name"] for corner in config["corners"]]
    fom = figure_of_merit(extracted, specs)
    return TEMPLATE.format(
        drawings=figures_text(DRAWINGS),
        limits=config["limits"],
        corners=corner_table(config),
        performance=performance_table(specs, rows, schematic, extracted),
        shortfalls=shortfalls(specs, rows + second, schematic, extracted),
        range_performance=performance_table(specs, second, schematic, extracted),
        range_definitions=definitions_table(specs, second, corners),
        stamps=stamps_text(schematic, extracted),
        trim_temperature=trim_temperature_text(drift, extracted),
        fom_run=wrap(f"Run: {escape(extracted.stamp)}, verdict SIGNOFF {extracted.verdict}."),
        definitions=definitions_table(specs, rows, corners),
        fom=fom_table(fom),
        fom_ratio=f"{fom['fom_j'] / PUBLISHED_FOM_J[1]:.2g}",
        published_low=PUBLISHED_FOM_J[0],
        published_high=PUBLISHED_FOM_J[1],
        curves=figures_text(CURVES),
        kit=kit_text(kit),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novagm.datasheet",
                                     description="write the datasheet from the schematic and extracted sign-off runs")
    parser.add_argument("--config", required=True, help="sign-off configuration, with its included limits")
    parser.add_argument("--schematic", nargs=2, metavar=("VALUES", "STAMP"), required=True,
                        help="spec/values.csv of the schematic run, and the run's command and commit")
    parser.add_argument("--extracted", nargs=2, metavar=("VALUES", "STAMP"), required=True,
                        help="spec/values.csv of the extracted run, and the run's command and commit;"
                             " the drift bench's log at tt is read from the same folder")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--root", default=".", help="project root, against which the configuration's paths are read")
    parser.add_argument("--pdk-root", default=None, help="kit folder, PDK_ROOT by default")
    args = parser.parse_args(argv)
    try:
        config = read_config(args.config, args.root)
        check_config(config)
        corners = [corner["name"] for corner in config["corners"]]
        names = {spec["name"] for spec in config["specs"]}
        runs = {}
        for view, (path, stamp) in (("schematic", args.schematic), ("extracted", args.extracted)):
            print(f"datasheet: reading the {view} run from {path}", file=sys.stderr)
            runs[view] = read_run(view, path, stamp, corners, names)
        print(f"datasheet: reading the drift bench at {TYPICAL} beside {args.extracted[0]}", file=sys.stderr)
        drift = read_drift(args.extracted[0], runs["extracted"])
        kit = kit_version(args.pdk_root or os.environ.get("PDK_ROOT"), config["kit"] or KIT)
        print(f"datasheet: kit {kit}", file=sys.stderr)
        out = Path(args.out)
        check_images(out.parent)
        text = render(config, runs["schematic"], runs["extracted"], drift, kit)
        out.write_text(text)
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
