"""Sign-off bench support"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import response, tone
from .spiceout import SpiceOutputError, log_values, read_wrdata
from .trim import TrimError

SETTLE_S = 0.3e-3
STEPS_PER_PERIOD = 100
TONE_AMPLITUDE_V = 25e-3
AC_START_HZ = 100.0
AC_STOP_HZ = 100e3
AC_POINTS_PER_DECADE = 40
RUN_TIMEOUT_S = 3600

SOURCES = ("spice/ladder.spice", "spice/novagm.spice", "benches/fixture.spice")
FIXTURE = "benches/fixture.spice"
FAILURE_LINE = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)


class BenchError(Exception):
    """A bench step could not run or gave no usable result."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def number(value):
    return f"{value:.6g}"


def tone_periods(freq_hz, settle_s=SETTLE_S):
    """Whole periods that fill about the settling time, at least one."""
    return max(1, round(freq_hz * settle_s))


def range_level(environ):
    """Level of the range pin from SIGNOFF_RANGE, as a fraction of vdd, 0 when unset."""
    text = environ.get("SIGNOFF_RANGE", "0")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_RANGE is not a number: {text!r}") from None
    if not 0.0 <= value <= 1.0:
        raise BenchError(f"SIGNOFF_RANGE must lie from 0 to 1, got {value:g}")
    return value


class Bench:
    """Writes and runs the decks of one bench in SIGNOFF_DIR."""

    def __init__(self, prefix, environ=None, root=None):
        environ = os.environ if environ is None else environ
        self.prefix = prefix
        self.root = Path(root if root is not None else Path.cwd()).resolve()

        # read the sign-off environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not environ.get(name)]
        if missing:
            raise BenchError(f"environment variable not set: {', '.join(missing)}")
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.workdir = Path(environ["SIGNOFF_DIR"]).resolve()
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.range_level = range_level(environ)
        self.fscale = 1.0 + self.range_level
        self.timeout = RUN_TIMEOUT_S

        # scale the settling time, the AC sweep and its reference point with the range
        self.settle_s = SETTLE_S / self.fscale
        self.ac_start_hz = AC_START_HZ * self.fscale
        self.ac_stop_hz = AC_STOP_HZ * self.fscale
        self.reference_hz = response.REFERENCE_HZ * self.fscale

        # check the project root
        if not (self.root / FIXTURE).is_file():
            raise BenchError(f"{FIXTURE} not found under {self.root}; run from the project root")
        self.workdir.mkdir(parents=True, exist_ok=True)

    def includes(self):
        files = [self.header, self.netlist] + [self.root / name for name in SOURCES]
        return "".join(f'.include "{path}"\n' for path in files)

    def deck(self, title, code, stimulus, control, temp_c=None, load_f=None):
        """Text of one deck around the fixture, at a trim code."""
        lines = [f"* {title}", self.includes()]
        if temp_c is not None:
            lines += [
                "* temperature, set after the header and read back by the run",
                f".temp {temp_c:g}",
                "btemper temper_probe 0 v=temper",
                "",
            ]
        # The fixture sets code=16 first. ngspice keeps the last definition and
        # derives the bit parameters from it.
        lines += [f".param code={code}", f".param range={self.range_level:g}"]
        if load_f is not None:
            lines += [f".param cload={load_f:g}"]
        lines += [
            "",
            "* enable and reference",
            "ven en_src 0 {vdd}",
            "iref0 0 iref dc 2u",
            "",
            "* differential input",
            *stimulus,
            "",
            ".control",
            *control,
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def tone_deck(self, name, code, freq_hz):
        period = 1.0 / freq_hz
        step = period / STEPS_PER_PERIOD
        stop = self.settle_s + tone_periods(freq_hz, self.settle_s) * period
        stimulus = [
            f"vsp inp_src vcm sin(0 {TONE_AMPLITUDE_V:g} {freq_hz:g})",
            f"vsn inn_src vcm sin(0 {-TONE_AMPLITUDE_V:g} {freq_hz:g})",
        ]
        # Keep the initial solution table out of the log, because a node name
        # could match the failure pattern.
        control = [
            "option noinit",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            f"wrdata {name}.dat v(outp)-v(outn) v(inp)-v(inn)",
        ]
        title = f"novagm {self.prefix} tone, code {code}, {freq_hz:g} Hz"
        return self.deck(title, code, stimulus, control)

    def ac_deck(self, name, code, temp_c=None, load_f=None):
        stimulus = [
            "vsp inp_src vcm dc 0 ac 0.5",
            "vsn inn_src vcm dc 0 ac -0.5",
        ]
        control = []
        if temp_c is not None:
            control += ["op", "print v(temper_probe)"]
        control += [
            f"ac dec {AC_POINTS_PER_DECADE} {self.ac_start_hz:g} {self.ac_stop_hz:g}",
            f"wrdata {name}.dat v(outp)-v(outn) v(inp)-v(inn)",
        ]
        where = "" if temp_c is None else f", {temp_c:g} C"
        where += "" if load_f is None else f", {load_f * 1e12:g} pF per output"
        title = f"novagm {self.prefix} ac, code {code}{where}"
        return self.deck(title, code, stimulus, control, temp_c, load_f)

    def write(self, name, text):
        path = self.workdir / f"{name}.sp"
        path.write_text(text)
        return path

    def check_sources(self):
        for path in [self.header, self.netlist] + [self.root / name for name in SOURCES]:
            if not path.is_file():
                raise BenchError(f"{path} not found")

    def run(self, name, text):
        """Write a deck, run ngspice on it and return its log text."""
        deck = self.write(name, text)
        log = self.workdir / f"{name}.log"
        data = self.workdir / f"{name}.dat"
        if data.exists():
            data.unlink()

        # run ngspice in batch mode
        environ = dict(os.environ)
        environ.setdefault("OMP_NUM_THREADS", "1")
        try:
            done = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=self.workdir, env=environ,
                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                text=True, errors="replace", timeout=self.timeout)
        except FileNotFoundError:
            raise BenchError("ngspice not found on PATH") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name}: ngspice ran longer than {self.timeout} s") from None
        # Keep ngspice's notes apart from its output, because a note written
        # between two echo calls can break a printed value in half.
        log.write_text(done.stdout + "\n* ngspice standard error\n" + done.stderr)

        # Check the log as well as the exit code, because ngspice in batch mode
        # often exits 0 after a failed analysis.
        if done.returncode != 0:
            raise BenchError(f"{deck.name}: ngspice exited with {done.returncode}, see {log}")
        for line in (done.stdout + "\n" + done.stderr).splitlines():
            if FAILURE_LINE.search(line):
                raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
        return done.stdout

    def tone_level(self, name, code, freq_hz):
        """Output over input level in dB from one transient tone."""
        self.run(name, self.tone_deck(name, code, freq_hz))
        time, (output, inputs) = read_wrdata(self.workdir / f"{name}.dat", 2)

        # project both signals over the periods after settling
        periods = tone_periods(freq_hz, self.settle_s)
        try:
            out_amplitude = tone.amplitude(time, output, freq_hz, self.settle_s, periods)
            in_amplitude = tone.amplitude(time, inputs, freq_hz, self.settle_s, periods)
        except ValueError as error:
            raise SpiceOutputError(f"{name}.dat: {error}") from None

        # reject a tone that did not reach the input pins
        expected = 2 * TONE_AMPLITUDE_V
        if not 0.8 * expected <= abs(in_amplitude) <= 1.2 * expected:
            raise BenchError(
                f"{name}: input tone is {abs(in_amplitude) * 1e3:.3g} mV, expected {expected * 1e3:.3g} mV")
        if abs(out_amplitude) == 0:
            raise BenchError(f"{name}: no output tone")
        return 20 * math.log10(abs(out_amplitude) / abs(in_amplitude))

    def ac_response(self, name, code, temp_c=None, load_f=None):
        """Frequency and complex gain from one AC run."""
        log = self.run(name, self.ac_deck(name, code, temp_c, load_f))

        # confirm the temperature that ngspice used
        if temp_c is not None:
            seen = log_values(log, ["v(temper_probe)"], source=f"{name}.log")["v(temper_probe)"]
            if abs(seen - temp_c) > 1e-6:
                raise BenchError(f"{name}: ran at {seen:g} C, expected {temp_c:g} C")
        return self.read_ac(name)

    def read_ac(self, name):
        """Frequency and complex gain from the wrdata file of one AC sweep."""
        freq, (output, inputs) = read_wrdata(self.workdir / f"{name}.dat", 2, complex_values=True)

        # reject a sweep that stopped short or was left at another range
        start, stop = self.ac_start_hz, self.ac_stop_hz
        expected = AC_POINTS_PER_DECADE * round(math.log10(stop / start)) + 1
        if freq.size != expected or not (
                math.isclose(freq[0], start, rel_tol=1e-6) and math.isclose(freq[-1], stop, rel_tol=1e-6)):
            raise SpiceOutputError(
                f"{name}.dat: {freq.size} points from {freq[0]:g} to {freq[-1]:g} Hz, "
                f"expected {expected} from {start:g} to {stop:g} Hz")
        if np.any(np.abs(np.abs(inputs) - 1) > 0.2):
            raise BenchError(f"{name}: differential input is not 1 V over the whole sweep")
        return freq, output / inputs

    def ac_corner_hz(self, name, code, temp_c=None, load_f=None):
        freq, gain = self.ac_response(name, code, temp_c, load_f)
        return corner(name, freq, gain, self.reference_hz)


def corner(name, freq, gain, reference_hz=response.REFERENCE_HZ):
    try:
        return response.corner_hz(freq, gain, reference_hz=reference_hz)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def main_guard(function):
    """Run a bench main and turn its failures into an exit code."""
    try:
        return function()
    except (BenchError, SpiceOutputError, TrimError, ValueError, OSError) as error:
        progress(f"error: {error}")
        return 1
