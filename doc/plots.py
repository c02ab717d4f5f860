#!/usr/bin/env python3
# Datasheet plots from a sign-off run: writes doc/vref_temperature.png and
# doc/wake.png, which are generated files, from the tc and wake folders that
# `signoff run signoff/ludref.toml` leaves under build/signoff/ludref/spec.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
POINT = re.compile(r"^\s*(-?\d+\.\d)\s+C:\s+VREF\s+(\S+)\s+mV", re.MULTILINE)


def temperature_sweep(spec, corner):
    log = spec / "tc" / corner / "command.log"
    points = [(float(t), float(v)) for t, v in POINT.findall(log.read_text())]
    if len(points) != 34:
        raise SystemExit(f"{log} holds {len(points)} temperatures, not 34")
    return zip(*sorted(points))


def waveform(spec, corner):
    times, values = [], []
    for line in (spec / "wake" / corner / "wake.txt").read_text().splitlines():
        fields = line.split()
        if fields:
            times.append(float(fields[0]) * 1e6)
            values.append(float(fields[1]) * 1e3)
    return times, values


def save(curves, xlabel, ylabel, path, xlim=None):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner, (xs, ys) in curves.items():
        axes.plot(xs, ys, label=corner)
    if xlim:
        axes.set_xlim(*xlim)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}")


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/ludref/spec")
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc")
    print(f"reading {spec}", flush=True)
    save({corner: temperature_sweep(spec, corner) for corner in CORNERS},
         "Temperature (C)", "VREF after trim (mV)", output / "vref_temperature.png")
    save({corner: waveform(spec, corner) for corner in CORNERS},
         "Time (us), EN rises at 20 us", "VREF at code 16 (mV)", output / "wake.png", xlim=(19, 30))


if __name__ == "__main__":
    main()
