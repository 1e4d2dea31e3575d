"""Curves for the datasheet"""

import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

from novagm.spiceout import SpiceOutputError, read_log_values, read_text, read_wrdata

CONFIG = "signoff/novagm.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
CODES = 32
MAX_PNG_BYTES = 150_000
NOISE_BAND_HZ = (100.0, 10e3)

# bench -> corners, each run in its own folder named after the bench
RUNS = {
    "curve_response": ("tt",),
    "curve_response_range20": ("tt",),
    "codes": CORNERS,
    "model_cells": CORNERS,
    "model": ("tt",),
    "curve_noise": ("tt",),
    "curve_wakeup": ("tt",),
}
MODEL_BENCHES = ("model_cells", "model")

# runs of a bench at a deck parameter: run -> (bench, parameter, value)
SETTINGS = {
    "curve_response_range20": ("curve_response", "range", 1.0),
}

# plot -> the runs it draws from
PLOTS = {
    "response_curves": ("curve_response",),
    "response_ranges": ("curve_response", "curve_response_range20"),
    "fc_codes": ("codes", "model_cells", "model"),
    "noise_density": ("curve_noise", "model"),
    "wakeup": ("curve_wakeup",),
}

FC_CODE_LINE = re.compile(r"^\s*fc_code(\d+)\s*=\s*(\S+)\s*$")
MODEL_CODES_HEADER = ("code", "gm_us", "adc_db", "pole_khz", "fc_model_khz")
MODEL_CHECK_HEADER = ("code", "fc_model_khz", "fc_transistor_khz", "error_pct")
MODEL_NOISE_HEADER = ("freq_hz", "model_nv_rthz")


class PlotError(Exception):
    """A run failed, or one of its output files is missing or malformed."""


def progress(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


# Readers

def read_fc_codes(path):
    """fc in kHz at codes 0 to 31 from the fc_code<N> lines of a codes run log."""
    try:
        text = read_text(path)
    except SpiceOutputError as error:
        raise PlotError(str(error)) from None
    found = {}
    for line in text.splitlines():
        match = FC_CODE_LINE.match(line)
        if not match:
            continue
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}: fc_code{code} = {match.group(2)} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise PlotError(f"{path}: fc_code{code} = {value} is not a frequency")
        if code in found:
            raise PlotError(f"{path}: fc_code{code} appears twice")
        found[code] = value
    missing = [code for code in range(CODES) if code not in found]
    if missing or len(found) != CODES:
        raise PlotError(f"{path}: no fc for codes {missing or sorted(set(found) - set(range(CODES)))}")
    return np.array([found[code] for code in range(CODES)])


def read_table(path, header):
    """Columns of a CSV file with this exact header, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file not found")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        first = next(reader, None)
        if first is None or tuple(field.strip() for field in first) != header:
            raise PlotError(f"{path}: header is {first}, expected {','.join(header)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(header):
                raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise PlotError(f"{path}:{number}: a field is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise PlotError(f"{path}:{number}: a field is not finite")
            rows.append(values)
    if not rows:
        raise PlotError(f"{path}: no rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def read_model_codes(path):
    table = read_table(path, MODEL_CODES_HEADER)
    if not np.array_equal(table["code"], np.arange(CODES)):
        raise PlotError(f"{path}: codes are not 0 to {CODES - 1} in order")
    if not np.all(table["fc_model_khz"] > 0):
        raise PlotError(f"{path}: fc_model_khz is not positive everywhere")
    return table


def read_model_check(path):
    """Model and transistor fc at codes 0, 16, 31 and, last, the code picked on the model."""
    table = read_table(path, MODEL_CHECK_HEADER)
    codes = table["code"]
    if len(codes) < 4:
        raise PlotError(f"{path}: {len(codes)} rows, expected codes 0, 16, 31 and the picked code")
    if not np.array_equal(codes, np.round(codes)) or codes.min() < 0 or codes.max() > CODES - 1:
        raise PlotError(f"{path}: codes must be whole numbers from 0 to {CODES - 1}")
    missing = {0, 16, 31} - set(codes.astype(int))
    if missing:
        raise PlotError(f"{path}: no check at codes {sorted(missing)}")
    return table


def read_model_noise(path):
    """Model noise density, frequency in Hz and density in V/rtHz (the file holds nV/rtHz)."""
    table = read_table(path, MODEL_NOISE_HEADER)
    freq, density = table["freq_hz"], table["model_nv_rthz"] * 1e-9
    if len(freq) < 2 or not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise PlotError(f"{path}: frequencies must rise from above 0 Hz")
    if freq[0] > 10.0 * 1.01 or freq[-1] < 100e3 * 0.99:
        raise PlotError(f"{path}: frequencies span {freq[0]:g} to {freq[-1]:g} Hz, not 10 Hz to 100 kHz")
    if not np.all(density > 0):
        raise PlotError(f"{path}: density is not positive everywhere")
    return freq, density


def read_trim_code(path):
    try:
        value = read_log_values(path, ["trim_code"])["trim_code"]
    except SpiceOutputError as error:
        raise PlotError(str(error)) from None
    if value != round(value) or not 0 <= value <= CODES - 1:
        raise PlotError(f"{path}: trim_code = {value:g} is not a code")
    return int(value)


def read_curve(path, vectors, complex_values=False):
    try:
        return read_wrdata(path, vectors, complex_values)
    except SpiceOutputError as error:
        raise PlotError(str(error)) from None


def read_response(path):
    """Frequency and gain in dB of one wrdata AC curve."""
    freq, (gain,) = read_curve(path, 1, complex_values=True)
    if np.any(gain == 0):
        raise PlotError(f"{path}: zero gain")
    return freq, 20 * np.log10(np.abs(gain))


def read_noise(path):
    freq, (density,) = read_curve(path, 1)
    if not np.all(density > 0):
        raise PlotError(f"{path}: density is not positive everywhere")
    return freq, density


def read_wakeup(path):
    """Time, output common mode, vcm, supply current and en from the wake-up curve."""
    time_s, (output_cm, reference, supply, enable) = read_curve(path, 4)
    return time_s, output_cm, reference, supply, enable


def band_rms(freq, density, low, high):
    """rms over low to high of a density given on a rising grid, by the trapezoid rule on its square."""
    if freq[0] > low or freq[-1] < high:
        raise PlotError(f"density spans {freq[0]:g} to {freq[-1]:g} Hz, not {low:g} to {high:g} Hz")
    grid = np.unique(np.concatenate([[low, high], freq[(freq > low) & (freq < high)]]))
    power = np.interp(grid, freq, density ** 2)
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))


# Runs

def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise PlotError(f"git rev-parse failed: {done.stderr.strip()}")
    text = done.stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    if dirty.returncode != 0:
        raise PlotError(f"git status failed: {dirty.stderr.strip()}")
    return text + (" with uncommitted changes" if dirty.stdout.strip() else "")


def sim_command(run, schematic):
    bench = SETTINGS[run][0] if run in SETTINGS else run
    command = ["signoff", "sim", "-j", "1", "--samples", "0", CONFIG, bench, "--corner", ",".join(RUNS[run])]
    if run in SETTINGS:
        _, name, value = SETTINGS[run]
        command += ["--at", f"{name}={value:g}"]
    return command + (["--schematic"] if schematic else [])


def run_folder(runs, run, corner):
    """Folder of one corner of a run; signoff sim names a run at a setting CORNER_NAME_VALUE."""
    if run in SETTINGS:
        bench, name, value = SETTINGS[run]
        return Path(runs) / run / "spec" / bench / f"{corner}_{name}_{float(value)}"
    return Path(runs) / run / "spec" / run / corner


def simulate(runs, bench, schematic):
    """One signoff sim into a new folder, then its stamp beside the folder."""
    out = Path(runs) / bench
    stamp = Path(runs) / f"{bench}.json"

    # remove this script's own earlier run, since signoff sim wants a new folder
    if out.exists():
        shutil.rmtree(out)
    stamp.unlink(missing_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)

    command = sim_command(bench, schematic)
    revision = commit()
    progress(f"{' '.join(command)} --out {out}")
    start = time.monotonic()
    done = subprocess.run(command + ["--out", str(out)])
    elapsed = time.monotonic() - start
    if done.returncode != 0:
        raise PlotError(f"{bench}: signoff sim exited with {done.returncode} after {elapsed:.0f} s")
    view = "model" if bench in MODEL_BENCHES else ("schematic" if schematic else "extracted")
    stamp.write_text(json.dumps({"command": " ".join(command), "corners": list(RUNS[bench]),
                                 "view": view, "commit": revision}, indent=1) + "\n")
    progress(f"{bench}: done in {elapsed:.0f} s")


def read_stamp(runs, bench):
    path = Path(runs) / f"{bench}.json"
    try:
        stamp = json.loads(path.read_text())
        for key in ("command", "corners", "view", "commit"):
            if key not in stamp:
                raise KeyError(key)
    except FileNotFoundError:
        raise PlotError(f"{path}: file not found; run the simulations first") from None
    except (ValueError, KeyError) as error:
        raise PlotError(f"{path}: not a run stamp ({error})") from None
    return stamp


VIEW_WORDS = {
    "extracted": "transistors, gm_cell extracted from its layout",
    "schematic": "transistors, all cells from their schematics",
    "model": "model",
}


def caption(stamp):
    return f"{VIEW_WORDS[stamp['view']]}: {stamp['command']}, commit {stamp['commit']}"


# Plots

def figure(title, captions, rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lines = [line for text in captions for line in textwrap.wrap(text, 118, subsequent_indent="    ")]
    height = 3.6 + 1.6 * (rows - 1) + 0.12 * len(lines)
    fig, axes = plt.subplots(rows, 1, figsize=(7.0, height), sharex=True, squeeze=False)
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, va="bottom", ha="left", family="monospace")
    bottom = (0.55 + 0.12 * len(lines)) / height
    fig.subplots_adjust(left=0.12, right=0.97, top=1 - 0.45 / height, bottom=bottom, hspace=0.12)
    return fig, [row[0] for row in axes]


def save(fig, path):
    import matplotlib.pyplot as plt

    fig.savefig(path, dpi=110)
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > MAX_PNG_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_PNG_BYTES}")
    progress(f"wrote {path} ({size // 1000} kB)")


def finish_response(axis):
    """The -3.01 dB line, limits, labels and legend of a magnitude plot."""
    axis.axhline(-3.01, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_ylim(-60, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Differential gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)


def draw_response(runs, doc):
    stamp = read_stamp(runs, "curve_response")
    folder = run_folder(runs, "curve_response", "tt")
    code = read_trim_code(folder / "run.log")
    fig, (axis,) = figure("novagm magnitude response at tt", [caption(stamp)])
    for name in ("code0", "code16", "code31"):
        freq, gain = read_response(folder / f"curve_response_{name}.dat")
        axis.semilogx(freq, gain, label=name.replace("code", "code "))
    freq, gain = read_response(folder / "curve_response_trimmed.dat")
    axis.semilogx(freq, gain, color="black", linestyle="--", label=f"trimmed, code {code}")
    finish_response(axis)
    save(fig, Path(doc) / "response_curves.png")


def draw_fc_codes(runs, doc):
    stamps = [read_stamp(runs, bench) for bench in PLOTS["fc_codes"]]
    check = read_model_check(run_folder(runs, "model", "tt") / "model_check.csv")
    fig, (axis,) = figure("novagm fc against trim code, transistors (lines) and model (dashes)",
                          [caption(stamp) for stamp in stamps])
    codes = np.arange(CODES)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        transistors = read_fc_codes(run_folder(runs, "codes", corner) / "run.log")
        model = read_model_codes(run_folder(runs, "model_cells", corner) / "model_codes.csv")
        axis.semilogy(codes, transistors, color=colour, label=corner)
        axis.semilogy(codes, model["fc_model_khz"], color=colour, linestyle="--", linewidth=1.0)
    axis.plot(check["code"], check["fc_model_khz"], "kx", label="model bench check at tt, model")
    axis.plot(check["code"], check["fc_transistor_khz"], "ko", fillstyle="none",
              label="model bench check at tt, transistors")
    axis.axhline(10.0, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_yticks([4, 5, 6, 8, 10, 12.5, 15, 20, 25])
    axis.set_yticklabels(["4", "5", "6", "8", "10", "12.5", "15", "20", "25"])
    axis.minorticks_off()
    axis.set_xlabel("Trim code")
    axis.set_ylabel("fc (kHz)")
    axis.set_xlim(0, CODES - 1)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(fig, Path(doc) / "fc_codes.png")


def draw_noise(runs, doc):
    stamps = [read_stamp(runs, bench) for bench in PLOTS["noise_density"]]
    freq, density = read_noise(run_folder(runs, "curve_noise", "tt") / "curve_noise.dat")
    model_freq, model_density = read_model_noise(run_folder(runs, "model", "tt") / "model_noise.csv")
    code = read_trim_code(run_folder(runs, "curve_noise", "tt") / "run.log")
    model_code = int(read_model_check(run_folder(runs, "model", "tt") / "model_check.csv")["code"][-1])
    low, high = NOISE_BAND_HZ
    transistors_uv = band_rms(freq, density, low, high) * 1e6
    model_uv = band_rms(model_freq, model_density, low, high) * 1e6
    progress(f"noise from 100 Hz to 10 kHz: transistors {transistors_uv:.1f} uV, model {model_uv:.1f} uV")
    fig, (axis,) = figure("novagm input-referred noise density at tt, each at its trimmed code",
                          [caption(stamp) for stamp in stamps])
    axis.loglog(freq, density * 1e9,
                label=f"transistors, code {code}, {transistors_uv:.1f} uV rms from 100 Hz to 10 kHz")
    axis.loglog(model_freq, model_density * 1e9, linestyle="--",
                label=f"model, code {model_code}, {model_uv:.1f} uV rms from 100 Hz to 10 kHz")
    for edge in NOISE_BAND_HZ:
        axis.axvline(edge, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Noise density (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, Path(doc) / "noise_density.png")


def draw_wakeup(runs, doc):
    stamp = read_stamp(runs, "curve_wakeup")
    time_s, output_cm, reference, supply, enable = read_wakeup(
        run_folder(runs, "curve_wakeup", "tt") / "curve_wakeup.dat")
    fig, (upper, lower) = figure("novagm wake-up from power-down at tt, code 0", [caption(stamp)], rows=2)
    time_us = time_s * 1e6
    upper.plot(time_us, enable, color="0.6", linewidth=0.9, label="en")
    upper.plot(time_us, output_cm, label="output common mode")
    upper.plot(time_us, reference, linestyle="--", label="vcm")
    upper.set_ylabel("Voltage (V)")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    lower.plot(time_us, supply * 1e6, color="C3")
    lower.set_ylabel("Supply current (uA)")
    lower.set_xlabel("Time (us)")
    lower.grid(True, alpha=0.3)
    save(fig, Path(doc) / "wakeup.png")


def draw_ranges(runs, doc):
    stamps = [read_stamp(runs, run) for run in PLOTS["response_ranges"]]
    fig, (axis,) = figure("novagm magnitude response of both ranges at tt", [caption(stamp) for stamp in stamps])
    for run, label, style in (("curve_response", "10 kHz range", "-"), ("curve_response_range20", "20 kHz range", "--")):
        folder = run_folder(runs, run, "tt")
        code = read_trim_code(folder / "run.log")
        freq, gain = read_response(folder / "curve_response_trimmed.dat")
        axis.semilogx(freq, gain, linestyle=style, label=f"{label}, trimmed code {code}")
    finish_response(axis)
    save(fig, Path(doc) / "response_ranges.png")


DRAWERS = {
    "response_curves": draw_response,
    "response_ranges": draw_ranges,
    "fc_codes": draw_fc_codes,
    "noise_density": draw_noise,
    "wakeup": draw_wakeup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the curve simulations and draw the datasheet's plots")
    parser.add_argument("--runs", default="build/plots", help="folder of the signoff sim runs")
    parser.add_argument("--doc", default="doc", help="folder of the PNG files")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics, not the extracted layout")
    parser.add_argument("--no-sim", action="store_true", help="draw from the runs already in --runs")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"plots to make, of {', '.join(PLOTS)}; all by default")
    args = parser.parse_args(argv)
    plots = args.plots or list(PLOTS)
    unknown = [plot for plot in plots if plot not in PLOTS]
    if unknown:
        parser.error(f"unknown plots: {', '.join(unknown)}")
    try:
        if not args.no_sim:
            benches = [bench for bench in RUNS if any(bench in PLOTS[plot] for plot in plots)]
            for bench in benches:
                simulate(args.runs, bench, args.schematic)
        for plot in plots:
            DRAWERS[plot](args.runs, args.doc)
    except (PlotError, OSError) as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
