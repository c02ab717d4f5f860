#!/usr/bin/env python3
# Untrimmed spread by device group

import argparse
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ludref.toml"
DEVICE = re.compile(r"^(X\S+)\s.*\b(sg13_hv_nmos|sg13_hv_pmos|npn13G2|rppd)\b", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^vref_mv\s*=\s*(\S+)", re.MULTILINE)

# Device groups
# Each group keeps its mismatch and every other device is drawn with the
# kit's per-instance switch mm_ok = 0. A group is a cell and a pattern on
# the instance name; "all" keeps every device's mismatch.
GROUPS = {
    "all": [(".*", ".*")],
    "dvcc_sinks": [("ludref_dvcc", r"XMN[12]$")],
    "dvcc_pairs": [("ludref_dvcc", r"XM[AB][12]$")],
    "dvcc_degeneration": [("ludref_dvcc", r"XRN")],
    "dvcc_load": [("ludref_dvcc", r"XMPL")],
    "dvcc_rest": [("ludref_dvcc", r"(?!XMN[12]$|XM[AB][12]$|XRN|XMPL).*")],
    "core_hbt": [("ludref_core", r"XQ")],
    "core_resistors": [("ludref_core", r"XR(?!C)")],
    "curvature": [("ludref_core", r"XRC"), ("ludref_curv", ".*")],
    "mirror": [("ludref_mirror", ".*")],
    "trim": [("ludref_trim", ".*")],
    "shifters_startup": [("ludref_ls", ".*"), ("ludref_startup", ".*")],
}


def keeps(group, cell, name):
    return any(re.fullmatch(c, cell) and re.match(n, name) for c, n in GROUPS[group])


def copy_project(group, folder):
    """Copy the tracked files and switch off mismatch outside the group."""
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True, capture_output=True, text=True)
    for name in files.stdout.split():
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)

    switched = 0
    for path in sorted((folder / "ip").glob("*.spice")):
        cell, lines = None, []
        for line in path.read_text().splitlines():
            subckt = SUBCKT.match(line)
            if subckt:
                cell = subckt.group(1)
            device = DEVICE.match(line)
            if device and cell and not keeps(group, cell, device.group(1)):
                line += " mm_ok=0"
                switched += 1
            lines.append(line)
        path.write_text("\n".join(lines) + "\n")
    return switched


def run(group, folder, samples, cores):
    """Run the line bench's operating point over the samples."""
    # the switch is an instance parameter, which only the schematic carries
    command = ["signoff", "sim", CONFIG, "line", "--corner", "typical", "--samples", str(samples), "--schematic"]
    if cores:
        command = ["taskset", "-c", cores] + command
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "shares.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{group}: signoff sim failed, see {folder / 'shares.log'}")
    values = []
    runs = folder / "build" / "signoff" / "ludref.sim.line" / "spec" / "line"
    for sample in range(1, samples + 1):
        log = runs / f"typical_sample_{sample}" / "run.log"
        found = FIGURE.findall(log.read_text()) if log.exists() else []
        if len(found) != 1:
            raise SystemExit(f"{group}: sample {sample} printed {len(found)} vref_mv figures")
        values.append(float(found[0]))
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("groups", nargs="*", default=list(GROUPS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--cores", default="")
    parser.add_argument("--out", default="build/shares")
    args = parser.parse_args()
    unknown = [group for group in args.groups if group not in GROUPS]
    if unknown:
        raise SystemExit(f"unknown groups: {', '.join(unknown)}")

    # Run each group in its own copy
    results = {}
    for group in args.groups:
        folder = ROOT / args.out / group
        switched = copy_project(group, folder)
        print(f"{group}: mismatch off on {switched} devices, {args.samples} samples", flush=True)
        values = run(group, folder, args.samples, args.cores)
        results[group] = values
        print(f"{group}: sigma {statistics.stdev(values):.3f} mV, mean {statistics.mean(values):.3f} mV", flush=True)

    # Print the share table
    total = statistics.variance(results["all"]) if "all" in results else None
    print()
    print("| Group | Sigma at VREF (mV) | Share of the variance |")
    print("| --- | --- | --- |")
    for group, values in results.items():
        sigma = statistics.stdev(values)
        share = f"{100 * sigma ** 2 / total:.0f} %" if total else "n/a"
        print(f"| {group} | {sigma:.2f} | {share} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
