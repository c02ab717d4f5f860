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
    return zip(*points)


def waveform(spec, corner):
    times, values = [], []
    for line in (spec / "wake" / corner / "wake.txt").read_text().splitlines():
        fields = line.split()
        if fields:
            times.append(float(fields[0]) * 1e6)
            values.append(float(fields[1]) * 1e3)
    return times, values


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/ludref/spec")
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc")

    # plot VREF against temperature
    print(f"reading {spec}", flush=True)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        temperatures, volts = temperature_sweep(spec, corner)
        axes.plot(temperatures, volts, marker=".", label=corner)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF after trim (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output / "vref_temperature.png", dpi=90)
    print(f"wrote {output / 'vref_temperature.png'}")

    # plot the wake-up
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        times, volts = waveform(spec, corner)
        axes.plot(times, volts, label=corner)
    axes.set_xlim(19, 30)
    axes.set_xlabel("Time (us), EN rises at 20 us")
    axes.set_ylabel("VREF (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output / "wake.png", dpi=90)
    print(f"wrote {output / 'wake.png'}")


if __name__ == "__main__":
    main()
