#!/usr/bin/env python3
"""model: the stage model's parameters from block simulations, and its SFDR against the transistors

Run by signoff from the project's root, once for each corner: each deck is $SIGNOFF_HEADER, $SIGNOFF_NETLIST, the
top and a deck of model/, simulated in $SIGNOFF_DIR. Prints the model's parameters, sfdr_transistor_dbc,
sfdr_model_dbc and sfdr_delta_db on the sfdr bench's stimulus and, at tt, the same three on a held-out stimulus
(sfdr_heldout_transistor_dbc, sfdr_heldout_model_dbc, sfdr_heldout_delta_db).

The fit sees only these stimuli: DC samples at 0.75, 0.825, 0.9 and 1.05 V (amp_step), and three sines in turn on
the sampling network with its OTA (track_clocked): 15 cycles of 0.15 V, 1 cycle of 0.15 V and 7 cycles of 0.10 V,
each in 32 samples. The agreement stimuli, 31 cycles of 0.15 V in 64 samples (the sfdr bench's) and 9 cycles of
0.075 V in 32 samples (held out, at tt), are in no fit, nor are those of MODEL_RECORDS.

--tighten N, or MODEL_TIGHTEN=N in the environment (make model-convergence), runs the transistor stage at N times
tighter tolerances and step bound (the convergence run of the design review). MODEL_BLOCKS_ONLY=1 stops after the
blocks, with the parameters written to params.txt. MODEL_RECORDS=1 runs the blocks, then the stage and the model
on each stimulus of RECORDS, and writes records.txt (make model-records).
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
RATE = 10e6

# stimuli: (cycles, samples, amplitude in V) of a coherent sine about vcm at 10 MS/s
# the fit's sines, in turn on the sampling network: fast at full scale, slow at full scale (the input nearly still,
# the static transfer), and between them at two thirds of full scale
FIT_SINES = ((15, 32, 0.15), (1, 32, 0.15), (7, 32, 0.10))
# the agreement rows' stimuli, in no fit: the sfdr bench's (every corner) and the held-out one (tt)
AGREEMENT = (31, 64, 0.15)
HELDOUT = (9, 32, 0.075)
HELDOUT_CORNERS = ("tt",)
# make model-records: the held-out stimulus at every corner, and more frequencies and amplitudes, none in the fit
RECORDS = ((9, 32, 0.075), (11, 32, 0.15), (5, 32, 0.15), (5, 32, 0.075), (3, 32, 0.15))

# amp_step: levels; its sample is taken in its second period, and read at the end of a long p2, ns
STEP_LEVELS = (0.75, 0.825, 0.9, 1.05)
STEP_PERIOD = 100.0
STEP_FINAL = 399.0
# model time: clk falls at 50 ns and rises at 100 ns; the transistor benches' clk crosses vdd/2 half an edge later
CLK_FALL = 50.0
CLK_RISE = 100.0
HALF_EDGE = 0.5
# track_clocked: where each sine's record starts (its phase origin), ns, as the deck switches them
TRACK_STARTS = (400.0, 3700.0, 7000.0)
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


def frequency(stimulus):
    cycles, count, _ = stimulus
    return RATE * cycles / count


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

    # amplify network: a DC sample at each level, then a long p2: static terms, slew, settling, tail time constant
    spice("amp_step", None, workdir, pulses)
    t, *outs = columns(os.path.join(workdir, "amp_step.txt"), 1 + len(STEP_LEVELS))
    t = t * 1e9
    at = lambda v, when: np.interp(when, t, v)  # noqa: E731
    finals = [float(at(v, STEP_FINAL)) for v in outs]
    rise, fall = int(np.argmax(STEP_LEVELS)), int(np.argmin(STEP_LEVELS))
    read = STEP_PERIOD + CLK_RISE
    params["sr_rise"] = fit.slew_rate(t, outs[rise], +1)
    params["sr_fall"] = fit.slew_rate(t, outs[fall], -1)
    params["tau_s"] = fit.settling_tau(t, outs[rise] - finals[rise], STEP_PERIOD + p2_start)
    params["tau_tail"], tail_from = fit.tail_tau_before(t, outs[fall] - finals[fall], read - 10.0, read + 20.0)
    # where the tail's time constant was read, from the read (-10 ns unless moved earlier)
    print(f"tail_from_read_ns = {tail_from - read:g}")

    # sampling network with its OTA, clocked, on the fit's sines in turn: the sample at each p1a fall, where amplify
    # starts, and the read at the clk rise
    stimuli = {f"{key}{k + 1}": value for k, stimulus in enumerate(FIT_SINES)
               for key, value in (("a", stimulus[2]), ("f", frequency(stimulus)))}
    spice("track_clocked", None, workdir, stimuli)
    t, vsrc, bs, x, out = columns(os.path.join(workdir, "track_clocked.txt"), 5)
    t = t * 1e9
    at = lambda v, when: np.interp(when, t, v)  # noqa: E731
    sines = {key: [] for key in ("record", "vin", "slope", "held", "start", "read", "out_p1")}
    for k, (stimulus, origin) in enumerate(zip(FIT_SINES, TRACK_STARTS)):
        periods = origin + np.arange(stimulus[1]) * 100.0
        if t[-1] < periods[-1] + CLK_RISE:
            raise BenchError(f"track_clocked ends at {t[-1]:.0f} ns, before its last read")
        omega = 2 * math.pi * frequency(stimulus) * 1e-9
        sines["record"].append(np.full(len(periods), k))
        sines["slope"].append(stimulus[2] * omega * np.cos(omega * (periods + sample - origin)))
        x_held = at(x, periods + sample)
        sines["held"].append(at(bs, periods + sample) - (x_held - x_held.mean()))
        sines["vin"].append(at(vsrc, periods + sample))
        sines["out_p1"].append(at(out, periods + sample - 1.0))
        sines["start"].append(at(out, periods + p2_start))
        sines["read"].append(at(out, periods + CLK_RISE))
    sines = {key: np.concatenate(value) for key, value in sines.items()}
    vin, slope, held = sines["vin"], sines["slope"], sines["held"]
    taus, params["d2"], params["e2"] = fit.tracking_error(vin, slope, vin - held, VCM, sines["record"])
    params.update(tau0=taus[0], tau1=taus[1], tau2=taus[2])

    # the settled transfer from the DC samples, each level bent as the sample is
    levels = [v - params["e2"] * (v - VCM) ** 2 for v in STEP_LEVELS]
    params["g0"], params["vos"], params["ib"] = fit.static_terms(levels, finals, coefficients, VCM)
    params["gap0"], params["gap1"], params["gap_s"] = fit.plane(held - VCM, slope, sines["start"] - sines["out_p1"])

    # the slow tail at the read, against the fall from where amplify starts to the settled output and the square of the
    # input slope at sampling (the input's move after the p1a fall, which the open-loop OTA carries in the gap); a lag
    # of the read that moves with the level joins the sample's, through the settled output's gain
    settled = np.array([fit.settled(coefficients, params["g0"], params["vos"], params["ib"], VCM, v) for v in held])
    k1, k2, k3, ks, l1, l2 = fit.tail_law(sines["start"] - settled, sines["read"] - settled, held - VCM, slope,
                                          sines["record"])
    grown = math.exp((CLK_RISE - p2_start) / params["tau_tail"])
    params.update(k1_tail=k1 * grown, k2_tail=k2 * grown, k3_tail=k3 * grown, ks_tail=ks * grown)
    gain = fit.settled_gain(coefficients, params["g0"], params["vos"], params["ib"], VCM)
    params["tau1"] -= l1 / gain
    params["tau2"] -= l2 / gain
    return params


def transistor_samples(workdir, tighten, stimulus, name="stage"):
    """The transistor stage's samples of a coherent sine, at the bench's tolerances divided by tighten"""
    cycles, count, amplitude = stimulus
    options = " ".join(f"{key}={value / tighten:g}" for key, value in STAGE_OPTIONS.items())
    options += f" abstol={STAGE_ABSTOL:g}"
    with open(os.path.join(ROOT, "model", "stage_sfdr.sp")) as stream:
        body = stream.read().split("\n", 1)[1]
    fill = {"options": options, "tmax": f"{STAGE_TMAX / tighten:g}", "amp": f"{amplitude:g}",
            "fin": f"{frequency(stimulus):.10g}", "count": str(count), "tstop": f"{(count + 4) * 100 + 10:g}n"}
    for key, value in fill.items():
        body = body.replace("{" + key + "}", value)
    body = body.replace("stage_samples.txt", f"{name}_samples.txt")
    spice(name, body, workdir)
    (samples,) = columns(os.path.join(workdir, f"{name}_samples.txt"), 1)
    if len(samples) != count:
        raise BenchError(f"{name} wrote {len(samples)} samples, expected {count}")
    return samples


def model_samples(params, workdir, stimulus, name="model"):
    """The model's samples of a coherent sine, with the parameters of params (written to params.txt)"""
    cycles, count, amplitude = stimulus
    fit.write_params(os.path.join(workdir, "params.txt"), params)
    vvp = os.path.join(workdir, "sfdr_tb.vvp")
    samples = os.path.join(workdir, f"{name}_samples.txt")
    commands = [["vvp", "-n", vvp, f"+inslew_params={os.path.join(workdir, 'params.txt')}", f"+samples={samples}",
                 f"+cycles={cycles}", f"+count={count}", f"+amplitude={amplitude:.10g}"]]
    if not os.path.isfile(vvp):
        commands.insert(0, ["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model", "inslew_model.sv"),
                            os.path.join(ROOT, "model", "sfdr_tb.sv")])
    for command in commands:
        done = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
        if done.returncode != 0 or "rror" in done.stdout + done.stderr:
            raise BenchError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return spectrum.read_samples(samples, count)


def compare(params, workdir, tighten, stimulus, name):
    """The stage's and the model's spectra on one stimulus"""
    stage = spectrum.analyse(transistor_samples(workdir, tighten, stimulus, f"{name}_stage"), stimulus[0])
    model = spectrum.analyse(model_samples(params, workdir, stimulus, f"{name}_model"), stimulus[0])
    return stage, model


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tighten", type=float, default=float(os.environ.get("MODEL_TIGHTEN", "1")))
    args = parser.parse_args()
    workdir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        params = block_params(workdir)
        for name, value in params.items():
            print(f"param_{name} = {value:.6g}")
        fit.write_params(os.path.join(workdir, "params.txt"), params)
        if os.environ.get("MODEL_BLOCKS_ONLY") == "1":
            return 0
        if os.environ.get("MODEL_RECORDS") == "1":
            with open(os.path.join(workdir, "records.txt"), "w") as stream:
                for k, stimulus in enumerate(RECORDS):
                    stage, model = compare(params, workdir, args.tighten, stimulus, f"record{k}")
                    stream.write(f"{corner} {stimulus[0]} {stimulus[1]} {stimulus[2]:g} {stage['sfdr_dbc']:.3f} "
                                 f"{stage['hd2_dbc']:.3f} {stage['hd3_dbc']:.3f} {model['sfdr_dbc']:.3f} "
                                 f"{model['hd2_dbc']:.3f} {model['hd3_dbc']:.3f}\n")
                    stream.flush()
            return 0
        print(f"stage_tighten = {args.tighten:g}")
        runs = [("", "sfdr", AGREEMENT)]
        if corner in HELDOUT_CORNERS:
            runs.append(("heldout_", "heldout", HELDOUT))
        results = [(prefix, *compare(params, workdir, args.tighten, stimulus, name)) for prefix, name, stimulus in runs]
    except (BenchError, fit.FitError, spectrum.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for prefix, stage, model in results:
        for side, result in (("transistor", stage), ("model", model)):
            print(f"hd2_{prefix}{side}_dbc = {result['hd2_dbc']:.3f}")
            print(f"hd3_{prefix}{side}_dbc = {result['hd3_dbc']:.3f}")
            print(f"sfdr_{prefix}{side}_dbc = {result['sfdr_dbc']:.3f}")
        print(f"sfdr_{prefix}delta_db = {abs(model['sfdr_dbc'] - stage['sfdr_dbc']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
