#!/usr/bin/env python3
"""model: the stage model's parameters from block simulations, and its SFDR against the transistors

Run by signoff from the project's root, once for each corner: each deck is $SIGNOFF_HEADER, $SIGNOFF_NETLIST, the
top and a deck of model/, simulated in $SIGNOFF_DIR. Prints the model's parameters, sfdr_transistor_dbc,
sfdr_model_dbc and sfdr_delta_db. --tighten N, or MODEL_TIGHTEN=N in the environment (make model-convergence),
runs the transistor stage at N times tighter tolerances and step bound (the convergence run of the design review).
MODEL_BLOCKS_ONLY=1 stops after the blocks, with the parameters written to params.txt (make model-records).
"""
import argparse
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import fit  # noqa: E402
import spectrum  # noqa: E402

ROOT = os.getcwd()
VCM = 0.9
F_IN = 4.84375e6
AMPLITUDE = 0.15

# amp_step: levels; its sample is taken in its second period, and read at the end of a long p2, ns
STEP_LEVELS = (0.75, 0.825, 0.9, 1.05)
STEP_PERIOD = 100.0
STEP_FINAL = 399.0
# model time: clk falls at 50 ns and rises at 100 ns; the transistor benches' clk crosses vdd/2 half an edge later
CLK_FALL = 50.0
CLK_RISE = 100.0
HALF_EDGE = 0.5
# track_clocked: periods simulated and skipped; 64 periods read, the stage's record (31 cycles, coherent)
TRACK_PERIODS = 68
TRACK_WARMUP = 4
# the generator's phases that track_clocked repeats: clk_timing's third period, kept within 0.5 mV as straight lines
# (about 600 points a period; against 0.2 mV the read's HD2 moved by under 0.1 uV, and the run took a tenth less)
PHASES = ("p1a", "p1a_b", "p1", "p1_b", "p1s", "p1s_b", "p2", "p2_b")
PHASE_PERIOD = (200.0, 300.0)
PHASE_TOLERANCE = 5e-4

# transistor stage: tolerances (those of the [spice] options, and the deck's own charge tolerance) and step bound,
# each divided by --tighten; abstol stays at 1e-14, since at 1e-15 ngspice stops with "timestep too small"
STAGE_OPTIONS = {"reltol": 1e-4, "vntol": 1e-6, "chgtol": 1e-17}
STAGE_ABSTOL = 1e-14
STAGE_TMAX = 1e-9


class BenchError(Exception):
    pass


def spice(name, body, workdir, params=None):
    """Simulate model/NAME.sp (or the given body) with the corner's header and netlist, and .param lines"""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run this through signoff")
    if body is None:
        with open(os.path.join(ROOT, "model", f"{name}.sp")) as stream:
            body = stream.read().split("\n", 1)[1]
    deck = os.path.join(workdir, f"{name}.run.sp")
    with open(deck, "w") as stream:
        stream.write(f"* {name}\n.include {header}\n.include {netlist}\n")
        stream.write(f".include {os.path.join(ROOT, 'design', 'inslew.spice')}\n")
        for key, value in (params or {}).items():
            stream.write(f".param {key}={value:.6e}\n")
        stream.write(body)
    log = os.path.join(workdir, f"{name}.log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        text = stream.read()
    if done.returncode != 0 or "rror" in text.replace("abstol", ""):
        bad = [line for line in text.splitlines() if "rror" in line][:5]
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {' | '.join(bad)}; see {log}")
    return text


def columns(path, count, scale=False):
    """The vectors of a wrdata file written with wr_singlescale, after its scale column (first, with scale)"""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if data.shape[1] != count + 1 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {count} vectors of finite numbers, found {data.shape[1] - 1}")
    return [data[:, k] for k in range(0 if scale else 1, count + 1)]


def printed(text, name):
    values = [line.split("=", 1)[1] for line in text.splitlines() if line.strip().startswith(f"{name} =")]
    if len(values) != 1:
        raise BenchError(f"expected one '{name} =' line, found {len(values)}")
    return float(values[0])


def phases(timing):
    """Edges of the generator's phases in model time (ns), and the ramp phases of amp_step (s)"""
    edge = {name: printed(timing, f"{name}_ns") for name in
            ("fall_to_p1a", "fall_to_p1", "fall_to_p1s", "fall_to_p2", "rise_to_p2", "rise_to_p1",
             "p1a_edge", "p1_edge", "p1s_edge", "p2_edge")}
    # each edge as a linear ramp through its vdd/2 crossing; the p1 group rises with p1's edge
    middle = lambda delay, clk: clk + HALF_EDGE + delay  # noqa: E731
    pulses = {}
    for key, name, clk in (("a", "p1a", CLK_FALL), ("1", "p1", CLK_FALL), ("s", "p1s", CLK_FALL), ("2", "p2", CLK_FALL)):
        pulses[f"e{key}"] = edge[f"{name}_edge"]
        pulses[f"t{key}"] = middle(edge[f"fall_to_{name}"], clk) - edge[f"{name}_edge"] / 2
    pulses["r1"] = middle(edge["rise_to_p1"], CLK_RISE) - edge["p1_edge"] / 2
    pulses["r2"] = middle(edge["rise_to_p2"], CLK_RISE) - edge["p2_edge"] / 2
    sample = middle(edge["fall_to_p1a"], CLK_FALL)
    p2_start = middle(edge["fall_to_p2"], CLK_FALL)
    return sample, p2_start, {key: value * 1e-9 for key, value in pulses.items()}


def phase_sources(workdir):
    """phases.spice: the eight phases of clk_timing's third period as sources repeating every 100 ns"""
    t, *waves = columns(os.path.join(workdir, "phases.txt"), len(PHASES), scale=True)
    t = t * 1e9
    first, last = (int(np.argmin(np.abs(t - edge))) for edge in PHASE_PERIOD)
    if abs(t[first] - PHASE_PERIOD[0]) > 1e-3 or abs(t[last] - PHASE_PERIOD[1]) > 1e-3:
        raise BenchError(f"phases.txt does not hold {PHASE_PERIOD[0]:g} to {PHASE_PERIOD[1]:g} ns on its grid")
    period = slice(first, last + 1)
    lines = []
    for name, wave in zip(PHASES, waves):
        time, v = t[period] - PHASE_PERIOD[0], wave[period].copy()
        if abs(v[-1] - v[0]) > 1e-3:
            raise BenchError(f"{name} ends its period {abs(v[-1] - v[0]):.2e} V from where it began")
        v[-1] = v[0]
        points = " ".join(f"{time[k] * 1e-9:.6e} {v[k]:.6f}" for k in fit.corners(time, v, PHASE_TOLERANCE))
        lines.append(f"v{name.replace('_', '')} {name} 0 pwl({points}) r=0")
    with open(os.path.join(workdir, "phases.spice"), "w") as stream:
        stream.write("* generated by model/bench.py from clk_timing's phases.txt\n" + "\n".join(lines) + "\n")


def block_params(workdir):
    params = {}

    # clock generator: its delays from each clk edge, which time the blocks' phases
    sample, p2_start, pulses = phases(spice("clk_timing", None, workdir))
    params["t_gap"] = p2_start - CLK_FALL
    phase_sources(workdir)

    # OTA: DC transfer
    spice("ota_dc", None, workdir)
    vout, vid = columns(os.path.join(workdir, "ota_dc.txt"), 2)
    inside = (vout > 0.57) & (vout < 1.23)
    coefficients = fit.ota_curve(vout[inside], vid[inside])
    params.update((f"c{k}", c) for k, c in enumerate(coefficients))

    # amplify network: a sample at each level, then a long p2: static terms, slew, settling, tail time constant
    spice("amp_step", None, workdir, pulses)
    t, *outs = columns(os.path.join(workdir, "amp_step.txt"), 1 + len(STEP_LEVELS))
    t = t * 1e9
    at = lambda v, when: np.interp(when, t, v)  # noqa: E731
    finals = [float(at(v, STEP_FINAL)) for v in outs]
    params["g0"], params["vos"], params["ib"] = fit.static_terms(STEP_LEVELS, finals, coefficients, VCM)
    rise, fall = int(np.argmax(STEP_LEVELS)), int(np.argmin(STEP_LEVELS))
    read = STEP_PERIOD + CLK_RISE
    params["sr_rise"] = fit.slew_rate(t, outs[rise], +1)
    params["sr_fall"] = fit.slew_rate(t, outs[fall], -1)
    params["tau_s"] = fit.settling_tau(t, outs[rise] - finals[rise], STEP_PERIOD + p2_start)
    params["tau_tail"] = fit.tail_tau(t, outs[fall] - finals[fall], read - 10.0, read + 20.0)

    # sampling network in its clocked operation: the sample at each p1a fall, where amplify starts, and the read
    spice("track_clocked", None, workdir)
    t, vsrc, bs, x, out = columns(os.path.join(workdir, "track_clocked.txt"), 5)
    t = t * 1e9
    at = lambda v, when: np.interp(when, t, v)  # noqa: E731
    periods = np.arange(TRACK_WARMUP, TRACK_PERIODS) * 100.0
    omega = 2 * math.pi * F_IN * 1e-9
    slope = AMPLITUDE * omega * np.cos(omega * (periods + sample))
    x_held = at(x, periods + sample)
    held = at(bs, periods + sample) - (x_held - x_held.mean())
    vin = at(vsrc, periods + sample)
    taus, params["d2"] = fit.tracking_error(vin, slope, vin - held, VCM)
    params.update(tau0=taus[0], tau1=taus[1], tau2=taus[2])
    out_p1 = at(out, periods + sample - 1.0)
    starts = at(out, periods + p2_start)
    params["gap0"], params["gap1"], params["gap_s"] = fit.plane(held - VCM, slope, starts - out_p1)

    # the slow tail at the read, against the fall from where amplify starts to the settled output and the square of the
    # input slope at sampling (the input's move after the p1a fall, which the open-loop OTA carries in the gap)
    settled = np.array([fit.settled(coefficients, params["g0"], params["vos"], params["ib"], VCM, v) for v in held])
    k2, k3, ks = fit.tail_law(starts - settled, at(out, periods + CLK_RISE) - settled, held - VCM, slope)
    grown = math.exp((CLK_RISE - p2_start) / params["tau_tail"])
    params["k2_tail"], params["k3_tail"], params["ks_tail"] = k2 * grown, k3 * grown, ks * grown
    return params


def transistor_samples(workdir, tighten):
    options = " ".join(f"{name}={value / tighten:g}" for name, value in STAGE_OPTIONS.items())
    options += f" abstol={STAGE_ABSTOL:g}"
    with open(os.path.join(ROOT, "model", "stage_sfdr.sp")) as stream:
        body = stream.read().split("\n", 1)[1]
    body = body.replace("{options}", options).replace("{tmax}", f"{STAGE_TMAX / tighten:g}")
    spice("stage_sfdr", body, workdir)
    (samples,) = columns(os.path.join(workdir, "stage_samples.txt"), 1)
    if len(samples) != 64:
        raise BenchError(f"stage_sfdr wrote {len(samples)} samples, expected 64")
    return samples


def model_samples(params, workdir):
    fit.write_params(os.path.join(workdir, "params.txt"), params)
    vvp = os.path.join(workdir, "sfdr_tb.vvp")
    for command in (["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model", "inslew_model.sv"),
                     os.path.join(ROOT, "model", "sfdr_tb.sv")],
                    ["vvp", "-n", vvp, f"+inslew_params={os.path.join(workdir, 'params.txt')}",
                     f"+samples={os.path.join(workdir, 'model_samples.txt')}"]):
        done = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
        if done.returncode != 0 or "rror" in done.stdout + done.stderr:
            raise BenchError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return spectrum.read_samples(os.path.join(workdir, "model_samples.txt"), 64)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tighten", type=float, default=float(os.environ.get("MODEL_TIGHTEN", "1")))
    args = parser.parse_args()
    workdir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        params = block_params(workdir)
        for name, value in params.items():
            print(f"param_{name} = {value:.6g}")
        if os.environ.get("MODEL_BLOCKS_ONLY") == "1":
            fit.write_params(os.path.join(workdir, "params.txt"), params)
            return 0
        print(f"stage_tighten = {args.tighten:g}")
        stage = spectrum.analyse(transistor_samples(workdir, args.tighten), 31)
        model = spectrum.analyse(model_samples(params, workdir), 31)
    except (BenchError, fit.FitError, spectrum.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for prefix, result in (("transistor", stage), ("model", model)):
        print(f"hd2_{prefix}_dbc = {result['hd2_dbc']:.3f}")
        print(f"hd3_{prefix}_dbc = {result['hd3_dbc']:.3f}")
        print(f"sfdr_{prefix}_dbc = {result['sfdr_dbc']:.3f}")
    print(f"sfdr_delta_db = {abs(model['sfdr_dbc'] - stage['sfdr_dbc']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
