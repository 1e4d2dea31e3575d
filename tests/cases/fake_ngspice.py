"""Fake ngspice for the bench tests"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

FC0_HZ = 5.7e3
RATIO = (17.3 / 5.7) ** (1 / 31)
TEMPCO = 5e-4


def gain(freq_hz, code, temp_c, level=0.0):
    fc = (1 + level) * FC0_HZ * RATIO ** code * (1 + TEMPCO * (temp_c - 27))
    s = 1j * freq_hz / fc
    return 1 / (s ** 3 + 2 * s ** 2 + 2 * s + 1)


def write_rows(path, scale, columns):
    rows = []
    for index, x in enumerate(scale):
        tokens = []
        for column in columns:
            tokens.append(f"{x:.8e}")
            tokens += [f"{value:.8e}" for value in column(index)]
        rows.append(" " + "  ".join(tokens) + " \n")
    path.write_text("".join(rows))


def main():
    mode = os.environ.get("FAKE_NGSPICE_MODE", "good")
    deck = Path(sys.argv[-1])
    text = deck.read_text()

    # fail like ngspice on a missing include
    for include in re.findall(r'^\.include "([^"]+)"', text, re.MULTILINE):
        if not Path(include).is_file():
            print(f"Error: Could not find include file {include}", file=sys.stderr)
            return 1

    if mode == "exit":
        return 1
    if mode == "error_line":
        print("Error: unknown subckt: xdut")
        return 0

    # read the deck settings
    code = int(re.findall(r"^\.param code=(\d+)", text, re.MULTILINE)[-1])
    ranges = re.findall(r"^\.param range=(\S+)", text, re.MULTILINE)
    level = float(ranges[-1]) if ranges else 0.0
    temps = re.findall(r"^\.temp (\S+)", text, re.MULTILINE)
    temp_c = float(temps[-1]) if temps else 27.0
    output = Path(re.search(r"^wrdata (\S+)", text, re.MULTILINE).group(1))

    if "print v(temper_probe)" in text:
        seen = temp_c + (10.0 if mode == "wrong_temp" else 0.0)
        print(f"v(temper_probe) = {seen:.6e}")

    # write the tone or the sweep
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)", text, re.MULTILINE)
    if tran:
        amplitude, freq = (float(value) for value in re.search(r"^vsp \S+ \S+ sin\(0 (\S+) (\S+)\)", text, re.MULTILINE).groups())
        stop, step = float(tran.group(2)), float(tran.group(3))
        time = np.append(np.arange(0, stop, step * 0.97), stop)
        response = gain(freq, code, temp_c, level)
        inputs = 2 * amplitude * np.sin(2 * np.pi * freq * time)
        outputs = 2 * amplitude * abs(response) * np.sin(2 * np.pi * freq * time + np.angle(response))
        write_rows(output, time, [lambda i: [outputs[i]], lambda i: [inputs[i]]])
    else:
        # sweep as the deck asks, or from 100 Hz to 100 kHz as a deck left in the 10 kHz range
        sweep = re.search(r"^ac dec (\d+) (\S+) (\S+)", text, re.MULTILINE)
        per_decade, start, stop = int(sweep.group(1)), float(sweep.group(2)), float(sweep.group(3))
        if mode == "sweep_10k":
            start, stop = 100.0, 100e3
        freq = np.logspace(math.log10(start), math.log10(stop), per_decade * round(math.log10(stop / start)) + 1)
        response = gain(freq, code, temp_c, level)
        write_rows(output, freq, [lambda i: [response[i].real, response[i].imag], lambda i: [1.0, 0.0]])

    # spoil the output on request
    if mode == "garbled":
        output.write_text(output.read_text().replace("e-0", "e-0x", 1))
    if mode == "short":
        lines = output.read_text().splitlines(keepends=True)
        output.write_text("".join(lines[: len(lines) // 2]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
