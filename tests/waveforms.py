"""Step responses with known answers for the tests, and a runner for the bench post scripts."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Waveforms that every measurement must refuse: empty, unpaired, out of
# order, a start past the end, and a value that is not a number
BAD_WAVEFORMS = [
    ([], [], 0.0),
    ([0.0, 1e-6], [0.5], 0.0),
    ([0.0, 2e-6, 1e-6], [0.0, 0.5, 0.5], 0.0),
    ([0.0, 1e-6, 2e-6], [0.0, 0.5, 0.5], 5e-6),
    ([0.0, 1e-6, 2e-6], [0.0, float("nan"), 0.5], 0.0),
    ([0.0, 1e-6, 2e-6], [0.0, "high", 0.5], 0.0),
]


def exponential(start, tau, final, initial=0.0, stop=20e-6, points=20001):
    times = [stop * index / (points - 1) for index in range(points)]
    values = [
        initial if t < start else final + (initial - final) * math.exp(-(t - start) / tau)
        for t in times
    ]
    return times, values


def second_order(zeta, natural_hz, final, start=1e-6, stop=20e-6, points=40001):
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    times = [stop * index / (points - 1) for index in range(points)]
    values = []
    for t in times:
        if t < start:
            values.append(0.0)
            continue
        elapsed = t - start
        envelope = math.exp(-zeta * omega * elapsed) / math.sqrt(1 - zeta ** 2)
        values.append(final * (1 - envelope * math.sin(damped * elapsed + phase)))
    return times, values


def run_post(script, workdir, *args, **environment):
    """Run benches/SCRIPT as signoff does, in the project's root with SIGNOFF_DIR set."""
    env = dict(os.environ, SIGNOFF_DIR=str(workdir), **environment)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)
