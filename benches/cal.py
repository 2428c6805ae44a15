#!/usr/bin/env python3
"""The model's parameters from block simulations of one corner and mismatch sample, then the model
with the calibration logic in Icarus (cal), or the model against the whole circuit (agree); and the
untrimmed quadrature error of the clock path at mid code (untrim).

Block simulations, each through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
  caldac.sp    the bias and trim DAC: each bit's current, the half cell, the fixed part, and the
               references' and vgp's output impedance
  calclock.sp  the clock path with the detector on its outputs, its references from the DAC's
               figures: quadrature error and each Gilbert cell's current at five master-slave
               skews, so each cell's gain and zero as the part's own divider drives it
  deterr.sp    the detector bench's search alone: the filter's transimpedance, offset and time
               constant, the comparator's trip and decision time
"""
import contextlib
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deterr  # noqa: E402
from measure import calfit, deck, phases, raw  # noqa: E402

RTL = ["tb/selquad_cal_run.sv", "rtl/selquad_cal.sv", "rtl/selquad_model.sv"]
AC_HZ = 100e6
# the references' level at mid skew while the divider runs (cal at each corner, no mismatch), where
# the dac deck holds them; a run whose references stray further than REF_DRIFT_V fails. the dac's
# output conductance is 4.5 uS a side, so 0.1 V moves each reference by 0.45 uA (0.2 %), dI by
# under 0.01 uA and a bit by far less (mismatch moves the running level by up to 35 mV at tt)
REF_DRIFT_V = 0.1
HOLD_V = {"tt": 1.515, "slow_cold": 1.515, "slow_hot": 1.35, "fast_hot": 1.545}
# the drive bases' time constant, for the lead of the clock path's skew steps
TAU_BASE = {"tt": 1.7e-9, "slow_cold": 1.9e-9, "slow_hot": 1.9e-9, "fast_hot": 1.5e-9}
FIT_RESIDUAL_DEG = 0.1
# untrim reads mid code at 16 ns from the operating point, where calclock's mid skew moves 0.006 deg
# between windows at 14 ns (doc/failures.md, Calibration bench)
UNTRIM_STOP_S = 16e-9

# wake timing that no block simulation here reaches, typed in: the wake bench's figures at each
# corner (release to ana_ok, valid phases, comparator inputs settled) from signoff sim wake on the
# tree of this file's commit, with the input buffer and divider extracted, rounded up
WAKE = {
    "tt": {"t_ana_ok_ns": 6.6, "t_wake_ns": 7.2, "t_det_ns": 16.0},
    "slow_cold": {"t_ana_ok_ns": 7.5, "t_wake_ns": 8.3, "t_det_ns": 19.0},
    "slow_hot": {"t_ana_ok_ns": 8.2, "t_wake_ns": 9.1, "t_det_ns": 17.0},
    "fast_hot": {"t_ana_ok_ns": 5.7, "t_wake_ns": 6.1, "t_det_ns": 14.0},
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set")
    return value


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compose(folder, source, name, overrides):
    """The bench deck with the corner's header and netlist, its includes from the project, and
    the overrides as the deck's last parameters."""
    lines = (ROOT / source).read_text().splitlines()
    # the header inline, so the deck's text holds the corner's parameters (vdd, vddl)
    header = Path(environment("SIGNOFF_HEADER")).read_text().splitlines()
    out = [lines[0]] + header + [f".include {environment('SIGNOFF_NETLIST')}"]
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if match and not os.path.isabs(match[1]):
            line = f".include {ROOT / match[1]}"
        if line.lower().startswith(".control") and overrides:
            out.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in overrides.items()))
        out.append(line)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def expanded(text):
    """The deck's text with the project's includes inline, for its parameters."""
    def inline(match):
        path = Path(match[1])
        if not path.is_absolute():
            path = ROOT / path  # the project's includes name paths from its root
        if path.is_file() and ROOT in path.parents:
            return expanded(path.read_text())
        return match[0]
    return re.sub(r"^\.include\s+(\S+)\s*$", inline, text, flags=re.M | re.I)


def simulate(folder, source, name, overrides=None):
    path = compose(folder, source, name, overrides or {})
    start = cpu_seconds()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    print(f"{name}: {cpu_seconds() - start:.1f} s of CPU")
    failed = [line for line in log.splitlines()
              if re.match(r"\s*(error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small)", line, re.I)]
    if result.returncode != 0 or failed:
        raise SystemExit(f"{name}: ngspice failed (exit {result.returncode}): {' | '.join(failed[:3])}")
    return expanded(path.read_text())


def trim_dac(folder, name, hold):
    """Each bit's current and the half cell in uA, as the model's dI = I_master - I_slave counts
    them; the mid code's currents, and each reference's output conductance and capacitance, with
    the references held at `hold`."""
    text = simulate(folder, "benches/caldac.sp", name, {"v_hold": hold})
    sweep = raw.read(folder / "caldac.raw")
    if sweep.points != 9:
        raise SystemExit(f"caldac.raw holds {sweep.points} points of the sweep's 9")
    master = 1e6 * sweep.vector("i(i_m)")
    slave = 1e6 * sweep.vector("i(i_s)")
    found = calfit.dac_currents(master, slave)
    bits, half, fixed = found["bits"], found["half"], found["fixed"]
    for k, value in enumerate(bits):
        print(f"bit {k}: {value:.4f} uA")
    print(f"half cell {half:.4f} uA, fixed part {fixed:.4f} uA")
    print(f"mid code: dI {found['mid']:.4f} uA, {found['mid_from_bits']:.4f} uA from the bits")
    if abs(found["mid"] - found["mid_from_bits"]) > 0.05:
        raise SystemExit(f"the trim DAC does not add up: mid code {found['mid']:.4f} uA against "
                         f"{found['mid_from_bits']:.4f} uA from its bits")

    hold = deck.parameter(text, "v_hold")
    step = deck.parameter(text, "dv_hold")
    omega = 2 * math.pi * AC_HZ
    y_m = complex(raw.read(folder / "caldac_m.raw").vector("i(y_m)")[0])
    y_s = complex(raw.read(folder / "caldac_s.raw").vector("i(y_s)")[0])
    z_gp = complex(raw.read(folder / "caldac_gp.raw").vector("v(vgp)")[0])
    y_gp = 1 / z_gp
    y_bn = 1 / complex(raw.read(folder / "caldac_bn.raw").vector("v(vbn)")[0])
    figures = {
        "i_bits": bits, "i_half": half, "i_fixed": fixed,
        "clock": {
            "i_m": master[7] * 1e-6, "i_s": slave[7] * 1e-6, "v_hold": hold,
            "r_m": step / ((master[7] - master[8]) * 1e-6), "r_s": step / ((slave[7] - slave[8]) * 1e-6),
            "c_m": y_m.imag / omega, "c_s": y_s.imag / omega,
            "v_gp": float(sweep.vector("v(vgp)")[7]), "r_gp": 1 / y_gp.real, "c_gp": y_gp.imag / omega,
            "v_bn": float(sweep.vector("v(vbn)")[7]), "r_bn": 1 / y_bn.real,
        },
    }
    for key, value in figures["clock"].items():
        print(f"clock path {key}: {value:.6g}")
    return figures


def settled_skews(folder, text):
    """Settled quadrature error at the end of each skew window of a calclock run, the dI that the
    ammeters read there, each detector cell's current over the same whole periods, and the
    references' mean level in the first window."""
    fin = deck.parameter(text, "fin")
    count = int(round(deck.parameter(text, "n_skews")))
    period = 2 / fin
    trace = raw.read(folder / "calclock.raw")
    ends = [deck.parameter(text, f"t{k}") for k in range(1, count)] + [deck.parameter(text, "t_stop")]
    trace.require_end(ends[-1])
    t = trace.time
    outputs = [trace.vector(name) for name in ("v(i)", "v(ib)", "v(q)", "v(qb)")]
    skew = 1e6 * (trace.vector("i(vrm)") - trace.vector("i(vrs)"))
    cells = deterr.cell_currents(trace)
    errors, currents, detector = [], [], {cell: [] for cell in cells}
    for k, end in enumerate(ends):
        keep = t <= end + 1e-15
        try:
            error, change = phases.settled_quadrature_deg(t[keep], *[v[keep] for v in outputs], period)
        except phases.NotSettled as failure:
            raise SystemExit(f"skew {k}: {failure}")
        current = phases.time_average(t, skew, end - 8 * period, end)
        references = [phases.time_average(t, trace.vector(n), end - 8 * period, end) for n in ("v(ref_m)", "v(ref_s)")]
        for cell, values in cells.items():
            detector[cell].append(phases.time_average(t, values, end - 8 * period, end))
        print(f"skew {k}: dI {current:+8.3f} uA, quadrature error {error:+.4f} deg "
              f"({change:+.4f} from the window before), references {references[0]:.4f} and {references[1]:.4f} V, "
              f"detector cells {detector['a'][-1]:+.3f} and {detector['b'][-1]:+.3f} uA")
        errors.append(error)
        currents.append(current)
        if k == 0:
            running = float(np.mean(references))
    return errors, currents, detector, running


def check_running(running, corner):
    if abs(running - HOLD_V[corner]) > REF_DRIFT_V:
        raise SystemExit(f"the references run at {running:.4f} V at mid skew, more than {REF_DRIFT_V} V "
                         f"from the {HOLD_V[corner]} V at which the dac deck held them")


def clock_path(folder, dac, tau_base):
    """Quadrature error at each skew, against the dI that reaches the divider, and the fit; each
    detector cell's gain (uA/deg) and zero (deg of output quadrature error) from its current at the
    same skews."""
    text = simulate(folder, "benches/calclock.sp", "calclock", dict(dac["clock"], tau_base=tau_base))
    errors, currents, detector, running = settled_skews(folder, text)
    (phi_u, k1, k2, k3), worst = calfit.cubic_fit(currents, errors)
    print(f"fit residual, largest {worst:.4f} deg")
    if worst > FIT_RESIDUAL_DEG:
        raise SystemExit(f"the cubic leaves {worst:.4f} deg at a skew")
    # each cell's line through the five skews; the cells bend the opposite ways, so the line of
    # their sum, which sets the trip, is held to the fit's residual
    cells = {}
    for cell, values in detector.items():
        (gain, zero), worst = calfit.line_fit(errors, values)
        print(f"cell {cell} in the clock path: {gain:.4f} uA/deg, zero at {zero:+.4f} deg, "
              f"line residual {worst:.3f} uA")
        cells[cell] = (gain, zero)
    (gain, zero), worst = calfit.line_fit(errors, [a + b for a, b in zip(*detector.values())])
    print(f"both cells: {gain:.4f} uA/deg, zero at {zero:+.4f} deg, line residual {worst / abs(gain):.4f} deg")
    if worst > FIT_RESIDUAL_DEG * abs(gain):
        raise SystemExit(f"the cells' summed current leaves its line by {worst / abs(gain):.4f} deg at a skew")
    return {"phi_u": phi_u, "k1": k1, "k2": k2, "k3": k3}, cells, running


def detector(folder, cells):
    """Each cell's gain and skew against the output phase as the clock path drives it, the
    filter's offset and time constant, and the comparator's trip and decision time, in the model's
    terms: v is the comparator's input in the sense in which it decides 1."""
    text = simulate(folder, "benches/deterr.sp", "deterr", {"held": 0})
    # the detector bench's own lines go to its log, so that cal prints only its own figures
    with open(folder / "deterr_figures.log", "w") as log, contextlib.redirect_stdout(log):
        search = deterr.search_figures(folder, text)

    sense = 1.0 if search["r_in"] > 0 else -1.0
    r_in = abs(search["r_in"])
    figures = {}
    for cell, (gain, zero) in cells.items():
        figures[f"gain_{cell}"] = r_in * gain
        figures[f"skew_{cell}"] = -zero if cell == "a" else zero
    figures["vos_a"] = sense * search["filter_offset"]
    figures["vos_b"] = 0.0
    figures["vos_cmp"] = -sense * search["cmp_offset"]
    print(f"detector trip at {calfit.trip_deg(figures):+.4f} deg of output error")

    trace = raw.read(folder / "deterr_search.raw")
    t = trace.time
    vin = 1e3 * (trace.vector("v(outp)") - trace.vector("v(outn)"))
    step_at = deck.parameter(text, "t_step")
    before = phases.time_average(t, vin, deck.parameter(text, "t_p1"), step_at)
    width = deck.parameter(text, "t_pw")
    after = phases.time_average(t, vin, deck.parameter(text, "t_p2"), deck.parameter(text, "t_p2") + width)
    # the step ramps over 1 ns, so it is counted from the ramp's middle
    figures["tau_ns"] = 1e9 * calfit.step_time_constant(t, vin, step_at + 0.5e-9, before, after)
    print(f"filter: {before:.3f} to {after:.3f} mV, time constant {figures['tau_ns']:.3f} ns")

    strobe_first = deck.parameter(text, "t_first")
    strobe_step = deck.parameter(text, "t_dec")
    count = int(round(deck.parameter(text, "n_dec")))
    cmp = trace.vector("v(cmp)")
    half_supply = deck.parameter(text, "vddl") / 2
    delays = []
    for k in range(count):
        strobe = strobe_first + k * strobe_step
        edges = np.concatenate([phases.crossings(t, cmp, half_supply, True),
                                phases.crossings(t, cmp, half_supply, False)])
        inside = edges[(edges > strobe) & (edges < strobe + strobe_step / 2)]
        if len(inside):
            delays.append(inside.min() - strobe)
    if not delays:
        raise SystemExit("the comparator's output never changes at a strobe")
    figures["t_decide_ns"] = 1e9 * max(delays)
    print(f"comparator: {len(delays)} changed decisions, slowest {figures['t_decide_ns']:.3f} ns after the strobe")
    return figures


def parameters(folder, corner):
    dac = trim_dac(folder, "caldac", HOLD_V[corner])
    fit, cells, running = clock_path(folder, dac, TAU_BASE[corner])
    check_running(running, corner)
    model = dict(fit)
    for k, value in enumerate(dac["i_bits"]):
        model[f"i_bit{k}"] = value
    model["i_half"] = dac["i_half"]
    model["i_fixed"] = dac["i_fixed"]
    model.update(detector(folder, cells))
    model.update(WAKE[corner])
    model["f_out_ghz"] = 8.0
    path = folder / "model.txt"
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in model.items()))
    return path, model


def icarus(folder, model):
    binary = folder / "cal_run.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(binary)] + [str(ROOT / f) for f in RTL], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+model={model}"], capture_output=True, text=True)
    (folder / "icarus.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise SystemExit(f"the Icarus run failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def corner_name():
    corner = environment("SIGNOFF_CORNER").split("_sample")[0]
    if corner not in WAKE or corner not in HOLD_V:
        raise SystemExit(f"no wake timing or reference level for corner {corner}")
    return corner


def model_errors(out):
    found = dict(re.findall(r"^code (\d+): phase_err_deg (\S+)$", out, re.M))
    if len(found) != 32:
        raise SystemExit(f"the Icarus run printed the model's error at {len(found)} codes of 32")
    return {int(code): float(value) for code, value in found.items()}


def whole_circuit(folder):
    """Settled quadrature error of the whole circuit at each code of benches/agree.sp."""
    text = simulate(folder, "benches/agree.sp", "agree")
    return settled_codes(folder, text)


def code_windows(folder, text):
    """Each code of an agree run (benches/agree.sp's text, trim.raw in folder) with the record to
    its window's end, as the arguments of phases.settled_quadrature_deg."""
    fin = deck.parameter(text, "fin")
    count = int(round(deck.parameter(text, "n_codes")))
    codes = [int(round(deck.parameter(text, f"c{k}"))) for k in range(1, count + 1)]
    ends = [deck.parameter(text, f"t{k}") for k in range(2, count + 1)] + [deck.parameter(text, "t_stop")]
    trace = raw.read(folder / "trim.raw")
    trace.require_end(ends[-1])
    t = trace.time
    outputs = [trace.vector(name) for name in ("v(i)", "v(ib)", "v(q)", "v(qb)")]
    for code, end in zip(codes, ends):
        keep = t <= end + 1e-15
        yield code, (t[keep], *[v[keep] for v in outputs], 2 / fin)


def settled_codes(folder, text):
    errors = {}
    for code, args in code_windows(folder, text):
        try:
            error, change = phases.settled_quadrature_deg(*args)
        except phases.NotSettled as failure:
            raise SystemExit(f"code {code}: {failure}")
        print(f"code {code}: transistors {error:+.4f} deg ({change:+.4f} from the window before)")
        errors[code] = error
    return errors


def agree():
    folder = Path(environment("SIGNOFF_DIR"))
    model, _ = parameters(folder, corner_name())
    print(model.read_text(), end="")
    predicted = model_errors(icarus(folder, model))
    measured = whole_circuit(folder)
    for code, value in measured.items():
        print(f"code{code}_transistors_deg = {value:.4f}")
        print(f"code{code}_model_deg = {predicted[code]:.4f}")
    worst = max(measured, key=lambda code: abs(predicted[code] - measured[code]))
    print(f"largest difference at code {worst}")
    print(f"max_err_deg = {abs(predicted[worst] - measured[worst]):.4f}")


def cal():
    folder = Path(environment("SIGNOFF_DIR"))
    model, figures = parameters(folder, corner_name())
    print(model.read_text(), end="")
    out = icarus(folder, model)
    for line in out.splitlines():
        if line.startswith(("code found", "cal_done not seen")):
            print(line)
    for name in ("code", "cycles", "qerr_deg"):
        match = re.search(rf"^{name} = (\S+)$", out, re.M)
        if not match:
            raise SystemExit(f"the Icarus run printed no {name}")
        print(f"{name} = {match[1]}")
    # the detector's trip as the part drives it, and half of the mean step of a code, whose sum
    # bounds the trimmed error of this sample
    errors = model_errors(out)
    print(f"trip_circuit_deg = {calfit.trip_deg(figures):.4f}")
    print(f"half_step_deg = {abs(errors[31] - errors[0]) / 62:.4f}")


def untrim():
    """The untrimmed quadrature error at mid code (16, half off): the clock path of calclock.sp at
    the bench skew 0 alone, its references fed by the trim DAC's mid-code currents from caldac.sp
    at this corner and sample, read at UNTRIM_STOP_S."""
    folder = Path(environment("SIGNOFF_DIR"))
    corner = corner_name()
    dac = trim_dac(folder, "caldac", HOLD_V[corner])
    # the later skews' steps lie beyond the run
    overrides = dict(dac["clock"], tau_base=TAU_BASE[corner], n_skews=1, t1=1, t2=2, t3=3, t4=4,
                     t_stop=UNTRIM_STOP_S)
    text = simulate(folder, "benches/calclock.sp", "calclock", overrides)
    errors, currents, _, running = settled_skews(folder, text)
    check_running(running, corner)
    print(f"qerr_deg = {errors[0]:.4f}")


if __name__ == "__main__":
    benches = {"cal": cal, "agree": agree, "untrim": untrim}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: cal.py {'|'.join(benches)}")
    benches[sys.argv[1]]()
