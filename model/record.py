#!/usr/bin/env python3
# Model record

import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ludref import vamodel  # noqa: E402
from ludref.ngspice import Session, read_table  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
SUPPLIES = (2.7, 3.6)
CODES = range(32)
TEMPERATURES = 166


def write_deck(path, card):
    lines = ["* Ludref model record", card, "VDD vdd 0 3.3", "VDDD vddd 0 1.2", "VEN en 0 1.2"]
    lines += [f"VT{bit} t{bit} 0 0" for bit in range(5)]
    lines += ["NDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref_model", ".end"]
    path.write_text("\n".join(lines) + "\n")


def record(card_path, folder):
    """Sweep -40 to 125 C in 1 C steps at every code and both supply ends."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    compiled = vamodel.compile_model(str(folder))
    write_deck(folder / "record.sp", card_path.read_text())
    empty = folder / "empty.sp"
    empty.write_text("* Ludref model record\n.end\n")
    session = Session(str(empty), str(folder))
    session.command(f"osdi {compiled}")
    session.command("source record.sp")
    rows = []
    for supply in SUPPLIES:
        for code in CODES:
            session.command(f"alter vdd dc = {supply}")
            for bit in range(5):
                session.command(f"alter vt{bit} dc = {1.2 if (code >> bit) & 1 else 0}")
            session.command("dc temp -40 125 1")
            session.command("wrdata record.txt v(vref)")
            temperatures, values = read_table(str(folder / "record.txt"))
            if len(temperatures) != TEMPERATURES:
                raise SystemExit(f"the sweep at code {code} and {supply} V gave {len(temperatures)} temperatures")
            rows += [(code, supply, temperature, value) for temperature, value in zip(temperatures, values)]
    session.close()
    return rows


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: record.py SPEC_FOLDER OUTPUT_FOLDER PLOT_PNG")
    spec, output, plot = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    table = output / "model_record.csv"
    output.mkdir(parents=True, exist_ok=True)
    curves = {}
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "vdd", "temperature_c", "vref_mv"])
        for corner in CORNERS:
            card = spec / "model" / corner / "ludref_model.spice"
            if not card.is_file():
                raise SystemExit(f"{card} is missing; run the model bench at {corner} first")
            print(f"recording the model at {corner} from {card}", flush=True)
            rows = record(card, output / corner)
            for code, supply, temperature, value in rows:
                writer.writerow([corner, code, supply, f"{temperature:.0f}", f"{value * 1e3:.4f}"])
            curves[corner] = rows
    print(f"wrote {table}")

    # draw every code at both supply ends for each corner
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for supply, style in zip(SUPPLIES, ("-", "--")):
            for code in CODES:
                points = [(t, v * 1e3) for c, s, t, v in curves[corner] if c == code and s == supply]
                axis.plot(*zip(*points), style, linewidth=0.6, color=plt.cm.viridis(code / 31))
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Temperature (C)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VREF (mV), codes 0 to 31")
    figure.suptitle("Model: every code, 2.7 V solid and 3.6 V dashed", fontsize=9)
    figure.tight_layout()
    figure.savefig(plot, dpi=60)
    print(f"wrote {plot}")


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    main()
