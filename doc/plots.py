#!/usr/bin/env python3
# Datasheet plots from a sign-off run: writes the generated files
# doc/vref_temperature.png, trim_transfer.png, wake.png, brownout.png,
# sampling.png, line.png, noise.png, psrr.png, zout.png, mismatch.png and
# model.png from the bench folders that `signoff run signoff/ludref.toml`
# leaves under build/signoff/ludref/spec.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ludref.ngspice import read_table  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
POINT = re.compile(r"^\s*(-?\d+\.\d)\s+C:\s+VREF\s+(\S+)\s+mV", re.MULTILINE)
CODE_POINT = re.compile(r"^code\s+(\d+):\s+VREF\s+(\S+)\s+mV", re.MULTILINE)
MODEL_POINT = re.compile(r"^\s*(-?\d+\.\d)\s+C:\s+transistors\s+(\S+)\s+mV,\s+model\s+(\S+)\s+mV", re.MULTILINE)


def folder(spec, bench, corner):
    """The run folder of a bench at a corner, with or without conditions in its name, never a sample."""
    found = sorted(path for path in (spec / bench).glob(f"{corner}*")
                   if "sample" not in path.name and path.name.replace(corner, "", 1)[:1] in ("", "_"))
    if not found:
        raise SystemExit(f"no {bench} run at {corner} under {spec}")
    return found[0]


def table(path, scale_x=1.0, scale_y=1.0):
    xs, ys = read_table(str(path))
    return [x * scale_x for x in xs], [y * scale_y for y in ys]


def temperature_sweep(spec, corner):
    log = folder(spec, "tc", corner) / "command.log"
    points = [(float(t), float(v)) for t, v in POINT.findall(log.read_text())]
    if len(points) != 34:
        raise SystemExit(f"{log} holds {len(points)} temperatures, not 34")
    return list(zip(*sorted(points)))


def trim_table(log):
    """The codes that a corner's trim run measured: its search window and both end codes."""
    points = dict((int(code), float(value)) for code, value in CODE_POINT.findall(log.read_text()))
    if not {0, 16, 31} <= set(points):
        raise SystemExit(f"{log} lacks code 0, 16 or 31")
    return points


def save(curves, xlabel, ylabel, path, xlim=None, logx=False, logy=False, marker=None):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner, (xs, ys) in curves.items():
        axes.plot(xs, ys, label=corner, marker=marker)
    if xlim:
        axes.set_xlim(*xlim)
    if logx:
        axes.set_xscale("log")
    if logy:
        axes.set_yscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3, which="both")
    axes.legend()
    finish(figure, path)


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {path}")


def mismatch(spec, path):
    """Draw VREF at code 16 and after trim over the trim bench's samples."""
    logs = sorted((spec / "trim").glob("typical*sample*/command.log"))
    if len(logs) < 2:
        raise SystemExit(f"no mismatch samples of the trim bench under {spec}")
    untrimmed, trimmed = [], []
    for log in logs:
        text = log.read_text()
        codes = {int(code): float(value) for code, value in CODE_POINT.findall(text)}
        chosen = re.search(r"^code = (\d+)", text, re.MULTILINE)
        if chosen is None or 16 not in codes or int(chosen.group(1)) not in codes:
            raise SystemExit(f"{log} lacks code 16 or the trimmed code")
        untrimmed.append(codes[16])
        trimmed.append(codes[int(chosen.group(1))])
    figure, axes = plt.subplots(figsize=(5, 3.2))
    bins = [480 + index for index in range(0, 26)]
    axes.hist(untrimmed, bins=bins, alpha=0.6, label=f"code 16, {len(logs)} samples")
    axes.hist(trimmed, bins=bins, alpha=0.6, label="after trim")
    axes.axvspan(498, 502, color="green", alpha=0.1)
    axes.set_xlabel("VREF at 27 C and 3.3 V (mV)")
    axes.set_ylabel("Samples")
    axes.legend()
    finish(figure, path)


def model_comparison(spec, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.4), sharex=True)
    for corner in CORNERS:
        log = folder(spec, "model", corner) / "command.log"
        points = sorted((float(t), float(a), float(b)) for t, a, b in MODEL_POINT.findall(log.read_text()))
        if len(points) != 34:
            raise SystemExit(f"{log} holds {len(points)} temperatures, not 34")
        temperatures, transistors, model = zip(*points)
        line, = upper.plot(temperatures, transistors, label=f"{corner}, transistors")
        upper.plot(temperatures, model, "--", color=line.get_color(), label=f"{corner}, model")
        lower.plot(temperatures, [(b - a) * 1e3 for a, b in zip(transistors, model)], color=line.get_color())
    upper.set_ylabel("VREF after trim (mV)")
    upper.legend(fontsize=6)
    lower.set_ylabel("Model error (uV)")
    lower.set_xlabel("Temperature (C)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    finish(figure, path)


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/ludref/spec")
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc")
    print(f"reading {spec}", flush=True)

    # draw the curves at the three corners
    save({corner: temperature_sweep(spec, corner) for corner in CORNERS},
         "Temperature (C)", "VREF after trim (mV)", output / "vref_temperature.png")
    transfers = {}
    for corner in CORNERS:
        codes = trim_table(folder(spec, "trim", corner) / "command.log")
        transfers[corner] = (sorted(codes), [codes[code] for code in sorted(codes)])
    save(transfers, "Trim code", "VREF at 27 C and 3.3 V (mV)", output / "trim_transfer.png", marker="o")
    save({corner: table(folder(spec, "wake", corner) / "wake.txt", 1e6, 1e3) for corner in CORNERS},
         "Time (us), EN rises at 20 us", "VREF at code 16 (mV)", output / "wake.png", xlim=(19, 30))
    save({corner: table(folder(spec, "brownout", corner) / "brownout_vref.txt", 1e6, 1e3) for corner in CORNERS},
         "Time (us), VDD at 0.3 V from 41 us, back at 52 us", "VREF at code 16 (mV)", output / "brownout.png",
         xlim=(38, 60))
    save({corner: table(folder(spec, "sampling", corner) / "sampling.txt", 1e6, 1e3) for corner in CORNERS},
         "Time (us), 2 pF connected at 30 us", "VREF at code 16 (mV)", output / "sampling.png", xlim=(29.5, 35))
    save({corner: table(folder(spec, "line", corner) / "line.txt", 1.0, 1e3) for corner in CORNERS},
         "VDD (V)", "VREF at code 16 (mV)", output / "line.png")
    save({corner: table(folder(spec, "noise", corner) / "noise.txt", 1.0, 1e9) for corner in CORNERS},
         "Frequency (Hz)", "Output noise (nV/rtHz)", output / "noise.png", logx=True, logy=True)
    save({corner: table(folder(spec, "psrr", corner) / "psrr.txt") for corner in CORNERS},
         "Frequency (Hz)", "PSRR (dB)", output / "psrr.png", xlim=(1, 1e7), logx=True)
    save({corner: table(folder(spec, "psrr", corner) / "zout.txt") for corner in CORNERS},
         "Frequency (Hz)", "Output impedance with 2 pF (kOhm)", output / "zout.png", xlim=(1, 1e7), logx=True)
    mismatch(spec, output / "mismatch.png")
    model_comparison(spec, output / "model.png")


if __name__ == "__main__":
    main()
