"""Noise breakdown post-processing"""

import math
import os
import re
import sys
from pathlib import Path

from .bench import main_guard, number, progress
from .spiceout import SpiceOutputError, read_text

SUMMARY = "noise_breakdown.txt"
LINE = re.compile(r"^\s*(inoise|onoise)_total(.*?)\s*=\s*(\S+)\s*$")

# generator names: a device total, or one of its parts
TOTALS = (
    re.compile(r"^_n\.(?P<path>.+)\.nsg13_hv_[np]mos$"),
    re.compile(r"^_n\.(?P<path>.+)\.nr1$"),
    re.compile(r"^_r(?P<path>[.\w]+)$"),
)
PARTS = (
    re.compile(r"^_n\.(?P<path>.+)\.nsg13_hv_[np]mos_(?P<part>\w+)$"),
    re.compile(r"^_n\.(?P<path>.+)\.nr1_(?P<part>.+)$"),
    re.compile(r"^_r(?P<path>[.\w]+)_(?P<part>thermal|1overf)$"),
)
FLICKER_PARTS = ("flicker", "body 1/f noise", "1overf")

# gm_cell devices grouped by the role they share in both halves
GROUPS = {
    "m4": ("xm4a", "xm4b"),
    "m2": ("xm2a", "xm2b"),
    "booster_inputs": ("xmboa", "xmbra", "xmbob", "xmbrb"),
    "booster_mirror": ("xmbna", "xmbma", "xmbnb", "xmbmb"),
    "m1": ("xm1a", "xm1b"),
    "m3": ("xm3a", "xm3b"),
}


def group_of(path):
    parts = path.split(".")
    if len(parts) == 1:
        return "fixture"
    if "xbias" in parts or "xdac" in parts:
        return "bias"
    for group, devices in GROUPS.items():
        if parts[-1] in devices:
            return group
    return "other"


def read_summary(path):
    """Total and per-generator rms figures of an ngspice noise summary.

    A generator that appears more than once is combined by squares.
    """
    total = None
    generators = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise SpiceOutputError(f"{path}:{line_number}: unparsed line {line.strip()!r}")
        try:
            value = float(match.group(3))
        except ValueError:
            raise SpiceOutputError(f"{path}:{line_number}: non-numeric value {match.group(3)!r}") from None
        if not math.isfinite(value) or value < 0:
            raise SpiceOutputError(f"{path}:{line_number}: bad value {value}")
        if match.group(1) == "onoise":
            continue
        name = match.group(2)
        if not name:
            total = value
        else:
            generators[name] = math.hypot(generators.get(name, 0.0), value)
    if total is None or total <= 0:
        raise SpiceOutputError(f"{path}: no inoise_total line")
    if not generators:
        raise SpiceOutputError(f"{path}: no generator lines")
    return total, generators


def classify(name):
    """Path, and part or None for a device total."""
    for pattern in PARTS:
        match = pattern.match(name)
        if match:
            return match.group("path"), match.group("part")
    for pattern in TOTALS:
        match = pattern.match(name)
        if match:
            return match.group("path"), None
    raise SpiceOutputError(f"unknown generator {name!r}")


def shares(total, generators):
    """Power share of each group in percent and its flicker fraction in percent."""
    power = {}
    flicker = {}
    for name, value in generators.items():
        path, part = classify(name)
        group = group_of(path)
        if part is None:
            power[group] = power.get(group, 0.0) + value ** 2
        elif part in FLICKER_PARTS:
            flicker[group] = flicker.get(group, 0.0) + value ** 2

    # the device totals must account for the whole
    covered = math.sqrt(sum(power.values()))
    if abs(covered / total - 1) > 0.02:
        raise SpiceOutputError(f"generators add to {covered:.4g} V against a total of {total:.4g} V")
    return {group: (100 * value / total ** 2, 100 * flicker.get(group, 0.0) / value if value else 0.0)
            for group, value in power.items()}


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    total, generators = read_summary(folder / SUMMARY)
    groups = shares(total, generators)
    progress(f"noise breakdown: {len(generators)} generators, total {total * 1e6:.1f} uV")

    # total, then each group's share
    print(f"vn_uv = {number(total * 1e6)}")
    flicker_power = 0.0
    for group, (share, flicker) in sorted(groups.items()):
        print(f"share_{group}_pct = {number(share)}")
        print(f"flicker_{group}_pct = {number(flicker)}")
        flicker_power += share * flicker / 100
    print(f"flicker_uv = {number(total * 1e6 * math.sqrt(flicker_power / 100))}")
    print(f"thermal_uv = {number(total * 1e6 * math.sqrt(max(0.0, 1 - flicker_power / 100)))}")
    return 0


def main():
    return main_guard(run)


if __name__ == "__main__":
    sys.exit(main())
