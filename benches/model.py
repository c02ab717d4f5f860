#!/usr/bin/env python3
# Model bench

import os

# one thread for the fit as for ngspice
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import importlib.util  # noqa: E402
import shutil  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ludref import boxtc, topdeck, trimsearch  # noqa: E402
from ludref.ngspice import Session, SimulationError, read_table  # noqa: E402
from ludref.settling import peak_value, settling_time  # noqa: E402
from ludref import modelfit as fit  # noqa: E402
from ludref import vamodel  # noqa: E402

TARGET = 0.5
BAND = 1e-3
EN_EDGE = 20e-6

# Comparison tolerance
# The project's reltol=1e-4 lets VREF wander by up to 50 uV at 0.5 V, which
# left a 15 to 20 uV step between 55 and 60 C in every temperature table.
# The comparison of the model with the whole reference runs tighter.
COMPARISON_OPTIONS = "reltol=1e-6"

# Block run grid
# The blocks are characterised every 15 C, and the whole reference is
# compared with the model every 5 C, so two thirds of the compared
# temperatures lie between the fitted ones.
BLOCK_SWEEP = "-40 125 15"
BLOCK_TEMPERATURES = list(range(-40, 126, 15))
SCALES = [round(0.55 + 0.15 * index, 2) for index in range(8)]
I2_NOMINAL = 3.3e-6

# Y1 takes three mirror units and half a unit from ludref_curv, and IOUT two units
K1_NOMINAL = 3.0
KC_NOMINAL = 0.5
K2_NOMINAL = 2.0
I1_NOMINAL = (K1_NOMINAL + KC_NOMINAL) * I2_NOMINAL
COPIES = ("K1", "KC", "K2", "KX")
RC_TOLERANCE = 0.05
STRING_CURRENT = K2_NOMINAL * I2_NOMINAL
LOAD = "XLOAD vref 0 cap_cmim w=36.45u l=36.45u"


def deck(path, title, body, header, netlist):
    lines = [title, f".include {header}", f".include {netlist}", *body, ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def columns(path, count):
    """Read a wrdata file of count vectors against one sweep."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def code_sources(code, level):
    lines = []
    for bit in range(5):
        lines.append(f"VT{bit} t{bit}_drive 0 {level if (code >> bit) & 1 else 0}")
        lines.append(f"RT{bit} t{bit}_drive t{bit} 1k")
    return lines


def characterise_core(session, workdir, header, netlist):
    """Force the core's port currents from 0.55 to 1.6 times nominal at each block temperature."""
    path = os.path.join(workdir, "core.sp")
    deck(path, "* Ludref model bench, core ports", [
        "VSCALE scale 0 1",
        f"BY1 0 y1 I = v(scale) * {I1_NOMINAL}",
        f"BY2 0 y2 I = v(scale) * {I2_NOMINAL}",
        f"BX 0 x I = v(scale) * {I2_NOMINAL}",
        "XCORE y1 y2 x 0 ludref_core",
    ], header, netlist)
    session.command(f"source {path}")
    session.command(f"dc vscale {SCALES[0]} {SCALES[-1] + 0.01} 0.15 temp {BLOCK_SWEEP}")
    session.command("wrdata core.txt v(y1) v(y2) v(x)")
    scale, (y1, y2, x) = columns(os.path.join(workdir, "core.txt"), 3)
    if scale.size != len(SCALES) * len(BLOCK_TEMPERATURES):
        raise SimulationError(f"core sweep gave {scale.size} points")
    celsius = np.repeat(BLOCK_TEMPERATURES, len(SCALES)).astype(float)
    return celsius, scale, y1, y2, x


def characterise_string(session, workdir, header, netlist, vdd):
    """Drive the string with a fixed current and read every tap through the tree."""
    path = os.path.join(workdir, "string.sp")
    body = [f"ITOP 0 top DC {STRING_CURRENT}", "VCODE code 0 DC 0"]
    for bit in range(5):
        body += [
            f"BT{bit} t{bit} 0 V = {topdeck.code_bit(bit, vdd)}",
            f"BTB{bit} tb{bit} 0 V = {vdd} - v(t{bit})",
        ]
    body += ["XTRIM top vref t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 0 ludref_trim", LOAD]
    deck(path, "* Ludref model bench, trim string", body, header, netlist)
    session.command(f"source {path}")
    session.command(f"dc vcode 0 31 1 temp {BLOCK_SWEEP}")
    session.command("wrdata string.txt v(vref)")
    codes, (tap,) = columns(os.path.join(workdir, "string.txt"), 1)
    if codes.size != 32 * len(BLOCK_TEMPERATURES):
        raise SimulationError(f"string sweep gave {codes.size} points")
    celsius = np.repeat(BLOCK_TEMPERATURES, 32).astype(float)
    return celsius, np.round(codes), tap / STRING_CURRENT


def generator(name):
    path = os.path.join(ROOT, "ip", f"{name}.py")
    spec = importlib.util.spec_from_file_location(f"{name}_generator", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return path, module


def drawn_parallel_units():
    """Check that the fit's R5 segment is the one that the trim generator types out."""
    path, trim = generator("ludref_trim")
    parallel = getattr(trim, "PARALLEL", None)
    if parallel != fit.R5_PARALLEL:
        raise RuntimeError(f"{path} puts {parallel} units in each segment, the fit takes {fit.R5_PARALLEL}")
    return parallel


def drawn_rc_units():
    """Read the RC count from the core's generator, the start of its fit."""
    path, core = generator("ludref_core")
    units = getattr(core, "RC_UNITS", None)
    if not isinstance(units, int) or units < 0:
        raise RuntimeError(f"{path} gives no RC count: {units!r}")

    # the fit's bipolar counts are fixed, so they must be the drawn ones
    drawn = (getattr(core, "Q1_UNITS", None), getattr(core, "Q2_UNITS", None))
    if drawn != (fit.Q1_UNITS, fit.Q2_UNITS):
        raise RuntimeError(f"{path} draws {drawn[0]} Q1 and {drawn[1]} Q2 units, "
                           f"the fit takes {fit.Q1_UNITS} and {fit.Q2_UNITS}")
    return units


def polynomial(celsius, values):
    c0, c1, c2, _ = fit.quadratic(celsius, values)
    return f"({c0:.9g} + {c1:.9g} * (temper - {fit.TNOM}) + {c2:.9g} * (temper - {fit.TNOM}) ** 2)"


def characterise_dvcc(session, workdir, header, netlist, law, vdd):
    """Hold Y2 at the core's voltage and servo Y1 until the mirror's I2 is the core's current.

    The copies of the mirror and of ludref_curv and the DVCC's offset are
    read there, at the corner's supply over temperature and at both supply
    ends at 27 C.
    """
    celsius = np.array(BLOCK_TEMPERATURES, dtype=float)
    total, y2, _ = fit.core_solution(law, celsius)
    segment = law["RU"] / fit.R5_PARALLEL * fit.resistor_scale(law, celsius)
    top = law["K2"] * total * segment * (law["TAP_BASE"] + 31)
    path = os.path.join(workdir, "dvcc.sp")
    deck(path, "* Ludref model bench, DVCC and mirror", [
        "VDD vdd 0 {vdd}",
        "VDDD vddd 0 {vddd}",
        "VEN en_drive 0 {vddd}",
        "REN en_drive en 1k",
        "XLS_EN en enh enl vddd vdd 0 0 ludref_ls",
        "XDVCC y1 y2 x x pg pc ib enh enl vdd 0 ludref_dvcc",
        "VXS x xr 0",
        "XR3 xr 0 0 rppd w=10u l=7.4u",
        "XMIRROR pg pc i1 i2 iout ib isu enh enl vdd 0 ludref_mirror",
        "XSTARTUP pg pc isu enh enl vdd 0 ludref_startup",
        "XCURV pg pc icurv vdd 0 ludref_curv",
        "VI1 i1 y1 0",
        "VIC icurv y1 0",
        "VI2 i2 y2 0",
        "VIO iout top 0",
        f"BTOP top 0 V = {polynomial(celsius, top)}",
        f"BY2 y2 0 V = {polynomial(celsius, y2)}",
        "* a servo of about 5000 in loop gain holds I2 at the core's current",
        f"BY1 y1 0 V = v(y2) + 1e6 * ({polynomial(celsius, total)} - i(vi2))",
        ".nodeset v(pg)={vdd-1.4} v(pc)=1.0 v(ib)=0.8 v(isu)=0.85",
    ], header, netlist)
    session.command(f"source {path}")
    session.command(f"dc temp {BLOCK_SWEEP}")
    session.command("wrdata dvcc.txt v(y1) v(y2) v(x) i(vi1) i(vi2) i(vio) i(vxs) i(vic)")
    _, (y1, y2, x, i1, i2, iout, ix, icurv) = columns(os.path.join(workdir, "dvcc.txt"), 8)
    if y1.size != celsius.size:
        raise SimulationError(f"DVCC sweep gave {y1.size} points")
    if np.any(i2 < 0.5 * total) or np.any(np.abs(x) < 1e-4):
        raise SimulationError("the DVCC fixture is not in its running state")
    if np.any(icurv < 0.5 * KC_NOMINAL * i2):
        raise SimulationError("ludref_curv gives less than half its copy, so its cascode is not running")
    copies = {"K1": i1 / i2, "KC": icurv / i2, "K2": iout / i2, "KX": ix / i2, "offset": y1 - y2 - x}

    # supply ends at 27 C
    session.command(f"option temp = {fit.TNOM}")
    session.command("dc vdd 2.7 3.6 0.9")
    session.command("wrdata dvcc_supply.txt v(y1) v(y2) v(x) i(vi1) i(vi2) i(vio) i(vxs) i(vic)")
    supplies, (sy1, sy2, sx, si1, si2, siout, six, sicurv) = columns(
        os.path.join(workdir, "dvcc_supply.txt"), 8)
    if supplies.size != 2:
        raise SimulationError(f"DVCC supply sweep gave {supplies.size} points")
    ends = {"K1": si1 / si2, "KC": sicurv / si2, "K2": siout / si2, "KX": six / si2, "offset": sy1 - sy2 - sx}
    return celsius, copies, ends


def whole_reference(session, workdir, vdd, law):
    """Trim the whole reference at 27 C and 3.3 V from the model's code, then sweep it from -40 to 125 C."""
    started = time.monotonic()
    predicted = [float(fit.vref(law, fit.TNOM, code, 3.3)[0]) for code in range(32)]
    guess = trimsearch.choose_code(range(32), predicted, TARGET)
    print(f"model code {guess}: {predicted[guess] * 1e3:.3f} mV", flush=True)
    path = os.path.join(workdir, "reference.sp")
    code, measured = topdeck.search_code(session, path, "* Ludref model bench, whole reference", TARGET, guess)
    print(f"transistors trimmed to code {code}: {measured[code] * 1e3:.3f} mV", flush=True)
    temperatures, table = topdeck.temperature_table(session, code, vdd, workdir, options=COMPARISON_OPTIONS)
    print(f"whole reference trimmed, and swept at {COMPARISON_OPTIONS} in {time.monotonic() - started:.0f} s",
          flush=True)
    return code, temperatures, table


def wake_body(code, device):
    return [
        "* VDD ramps up first, as in the wake bench",
        "VDD vdd 0 DC {vdd} PWL(0 0 10u {vdd})",
        "VDDD vddd 0 {vddd}",
        f"VEN en_drive 0 DC {{vddd}} PULSE(0 {{vddd}} {EN_EDGE} 2n 2n 1 2)",
        "REN en_drive en 1k",
        *code_sources(code, "{vddd}"),
        device,
        LOAD,
    ]


def wake_waveform(session, workdir, header, netlist, code):
    path = os.path.join(workdir, "wake.sp")
    body = [f".include {os.path.join(ROOT, 'ip', 'ludref.spice')}"]
    body += wake_body(code, "XDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref")
    deck(path, "* Ludref model bench, wake-up", body, header, netlist)
    session.command(f"source {path}")
    session.command("save v(vref)")
    session.command("tran 5n 40u 0 50n")
    session.command("wrdata wake.txt v(vref)")
    return read_table(os.path.join(workdir, "wake.txt"))


def run_model(session, workdir, header, netlist, law, code, vdd):
    """Compile the model, sweep it over temperature at the code and wake it up."""
    compiled = vamodel.compile_model(workdir)
    card = vamodel.model_card(law)
    with open(os.path.join(workdir, "ludref_model.spice"), "w") as handle:
        handle.write(f"* Ludref model parameters at corner {os.environ.get('SIGNOFF_CORNER')}\n{card}\n")
    session.command(f"osdi {compiled}")

    path = os.path.join(workdir, "model.sp")
    body = [f".option {COMPARISON_OPTIONS}", card]
    body += wake_body(code, "NDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref_model")
    deck(path, "* Ludref model bench, model", body, header, netlist)
    session.command(f"source {path}")
    session.command(f"alter vdd dc = {vdd}")
    session.command("dc temp -40 125 5")
    session.command("wrdata model_tc.txt v(vref)")
    temperatures, voltages = read_table(os.path.join(workdir, "model_tc.txt"))
    session.command("tran 5n 40u 0 50n")
    session.command("wrdata model_wake.txt v(vref)")
    wake = read_table(os.path.join(workdir, "model_wake.txt"))
    return temperatures, voltages, wake


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.path.isfile(header) or not os.path.isfile(netlist):
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not installed, so the model cannot be compiled")
    print(f"model bench at corner {os.environ.get('SIGNOFF_CORNER')}, {vdd} V", flush=True)

    # characterise the blocks
    empty = os.path.join(workdir, "empty.sp")
    with open(empty, "w") as handle:
        handle.write("* Ludref model bench\n.end\n")
    session = Session(empty, workdir)
    core = characterise_core(session, workdir, header, netlist)
    print("core ports characterised", flush=True)
    string = characterise_string(session, workdir, header, netlist, vdd)
    print("trim string characterised", flush=True)

    # fit the string, then the core with its RC string
    drawn_parallel_units()
    law = fit.fit_string(*string)
    celsius, scale, y1, y2, x = core
    drawn = drawn_rc_units()
    law.update(fit.fit_core(celsius, scale * I1_NOMINAL, y1, scale * I2_NOMINAL, y2, law, rc_units=drawn))
    print(f"RC_UNITS {law['RC_UNITS']:.2f} fitted, {drawn} drawn", flush=True)
    print(f"substrate leakage {fit.substrate_leakage(law, 125.0) * 1e12:.1f} pA a unit at 125 C, "
          f"core residual {law['residual_mv'] * 1e3:.1f} uV", flush=True)
    law["R3"], tc1, tc2, _ = fit.quadratic(celsius, x / (scale * I2_NOMINAL))
    law["R3_TC1"], law["R3_TC2"] = tc1 / law["R3"], tc2 / law["R3"]

    # stop on a core view whose RC string is not the generator's, such as a stale extracted view
    if drawn and abs(law["RC_UNITS"] / drawn - 1) > RC_TOLERANCE:
        raise SimulationError(f"the core's RC string fits as {law['RC_UNITS']:.1f} units against {drawn} drawn")

    # fit the mirror and the DVCC at the core's operating point
    law.update({"K1": K1_NOMINAL, "KC": KC_NOMINAL, "KC_TC1": 0.0, "KC_TC2": 0.0, "K2": K2_NOMINAL, "KX": 1.0,
                "VOFF": 0.0, "VOFF_TC1": 0.0, "VOFF_TC2": 0.0, "LINE": 0.0, "VDD0": vdd})
    temperatures, copies, ends = characterise_dvcc(session, workdir, header, netlist, law, vdd)
    print("DVCC, mirror and curvature copy characterised", flush=True)
    for name in COPIES:
        law[name] = float(np.mean(copies[name]))
        print(f"copy {name} {law[name]:.6f}: spread {np.ptp(copies[name]):.2e} from -40 to 125 C, "
              f"{np.ptp(ends[name]):.2e} from 2.7 to 3.6 V", flush=True)

    # ludref_curv's copy moves by parts per thousand over temperature, which
    # shifts V_BE1 by tens of microvolts, so it keeps its temperature terms
    law["KC"], law["KC_TC1"], law["KC_TC2"], _ = fit.fit_copy(temperatures, copies["KC"])
    law["VOFF"], law["VOFF_TC1"], law["VOFF_TC2"], _ = fit.quadratic(temperatures, copies["offset"])
    law["LINE"] = fit.fit_line(law, ends, (2.7, 3.6))

    # compare with the whole reference
    code, compared, transistors = whole_reference(session, workdir, vdd, law)
    times, values = wake_waveform(session, workdir, header, netlist, code)
    law.update(fit.fit_wake(times, values, EN_EDGE))
    model_temperatures, model_values, model_wake = run_model(session, workdir, header, netlist, law, code, vdd)
    session.close()

    # report
    for name in sorted(law):
        print(f"parameter {name} {law[name]:.6g}")
    if list(model_temperatures) != list(compared):
        raise SimulationError("the model and the transistors were swept over different temperatures")
    errors = np.array(model_values) - np.array(transistors)
    for temperature, model_value, value in zip(compared, model_values, transistors):
        print(f"{temperature:6.1f} C: transistors {value * 1e3:.3f} mV, model {model_value * 1e3:.3f} mV")
    worst = int(np.argmax(np.abs(errors)))
    print(f"largest difference at {compared[worst]:.0f} C")
    print(f"code = {code}")
    print(f"vref_err_mv = {abs(errors[worst]) * 1e3:.4f}")
    print(f"box_ppm = {boxtc.box_tc_ppm(model_temperatures, model_values):.3f}")
    print(f"transistor_box_ppm = {boxtc.box_tc_ppm(compared, transistors):.3f}")
    print(f"settle_us = {settling_time(*model_wake, EN_EDGE, BAND) * 1e6:.4f}")
    print(f"transistor_settle_us = {settling_time(times, values, EN_EDGE, BAND) * 1e6:.4f}")
    print(f"peak_mv = {peak_value(*model_wake, EN_EDGE) * 1e3:.3f}")
    print(f"transistor_peak_mv = {peak_value(times, values, EN_EDGE) * 1e3:.3f}")


if __name__ == "__main__":
    main()
