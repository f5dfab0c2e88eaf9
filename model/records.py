#!/usr/bin/env python3
"""Long records on the model, and its agreement with the transistors over frequency and amplitude, at each corner

Usage: records.py RUNS OUT.md, where RUNS/CORNER/ holds the model bench's params.txt and records.txt of each corner
(make model-records runs the bench with MODEL_RECORDS=1 first). Writes OUT.md, a generated table.
"""
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COUNT = 4096
CYCLES = 1983  # 4.8413 MHz, next to the sfdr bench's 31 in 64, and prime to 4096
LIMIT_DB = 3.0  # the specification's agreement of the model's SFDR with the transistors'
FIELDS = ("corner", "cycles", "count", "amplitude", "stage_sfdr", "stage_hd2", "stage_hd3",
          "model_sfdr", "model_hd2", "model_hd3")


def run(vvp, params, samples, *extra):
    done = subprocess.run(["vvp", "-n", vvp, f"+inslew_params={params}", f"+samples={samples}", f"+count={COUNT}",
                           *extra], capture_output=True, text=True)
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        sys.exit(f"records: vvp failed: {(done.stdout + done.stderr).strip()[-400:]}")


def ramp_figures(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (COUNT, 2) or not np.all(np.isfinite(data)):
        sys.exit(f"records: {path}: expected {COUNT} rows of input and output")
    vin, out = data[:, 0], data[:, 1]
    slope, offset = np.polyfit(vin, out, 1)
    inl = out - (slope * vin + offset)
    return slope, float(np.abs(inl).max()), float(vin[np.argmax(np.abs(inl))])


def agreement(path, corner):
    """The points of a records.txt: dicts of FIELDS, with delta (model SFDR less the stage's, dB)"""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        sys.exit(f"records: cannot read {path}: {error.strerror}")
    if not lines:
        sys.exit(f"records: {path}: no points")
    points = []
    for number, words in enumerate(lines, 1):
        if len(words) != len(FIELDS) or words[0] != corner:
            sys.exit(f"records: {path}:{number}: expected {len(FIELDS)} fields for {corner}")
        try:
            point = dict(zip(FIELDS, [words[0], int(words[1]), int(words[2])] + [float(w) for w in words[3:]]))
        except ValueError:
            sys.exit(f"records: {path}:{number}: a field is not a number")
        if not all(math.isfinite(point[key]) for key in FIELDS[3:]) or not 0 < point["cycles"] < point["count"] / 2 \
                or math.gcd(point["cycles"], point["count"]) != 1:
            sys.exit(f"records: {path}:{number}: not a coherent sine's figures")
        point["delta"] = point["model_sfdr"] - point["stage_sfdr"]
        points.append(point)
    return points


def worst(points):
    """The point whose model SFDR is furthest from the stage's"""
    if not points:
        sys.exit("records: no points")
    return max(points, key=lambda point: abs(point["delta"]))


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, report = sys.argv[1:]
    work = os.path.join(ROOT, "build", "records")
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, "sfdr_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model", "inslew_model.sv"),
                    os.path.join(ROOT, "model", "sfdr_tb.sv")], check=True)
    rows, points = [], []
    for corner in CORNERS:
        params = os.path.join(runs, corner, "params.txt")
        if not os.path.isfile(params):
            sys.exit(f"records: no parameters for {corner}: {params}")
        points += agreement(os.path.join(runs, corner, "records.txt"), corner)
        sine = os.path.join(work, f"sine_{corner}.txt")
        ramp = os.path.join(work, f"ramp_{corner}.txt")
        run(vvp, params, sine, f"+cycles={CYCLES}")
        run(vvp, params, ramp, "+ramp")
        try:
            result = spectrum.analyse(spectrum.read_samples(sine, COUNT), CYCLES)
        except spectrum.SpectrumError as error:
            sys.exit(f"records: {corner}: {error}")
        gain, inl, where = ramp_figures(ramp)
        rows.append((corner, result["sfdr_dbc"], result["hd2_dbc"], result["hd3_dbc"], gain, inl * 1e6, where))
        print(f"{corner}: sfdr {result['sfdr_dbc']:.1f} dBc, gain {gain:.5f}, inl {inl * 1e6:.1f} uV")
    bad = worst(points)
    misses = [point for point in points if abs(point["delta"]) > LIMIT_DB]
    commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--", "model", "design", "benches"],
                           capture_output=True, text=True).stdout.strip()
    with open(report, "w") as stream:
        stream.write("# Long records on the model\n\n")
        stream.write(f"Generated by `make model-records` (model/records.py) at commit {commit}{'+changes' if dirty else ''}. "
                     "Each corner's parameters come from the model bench's block simulations at that corner "
                     "(extracted OTA, bootswitch and capacitor pair; schematic clock generator, bias and gates).\n\n")
        stream.write("## The model against the transistors\n\n")
        stream.write("The model bench's run at each corner (MODEL_RECORDS=1) fits the model as in CI, then runs the "
                     "transistor stage (the sfdr bench's circuit, at the model bench's tolerances) and the model on "
                     "each sine below, none of which is in the fit. Delta is the model's SFDR less the stage's: "
                     f"positive is optimistic. A miss is over {LIMIT_DB:g} dB either way. The sfdr bench's own "
                     "stimulus (31 cycles of 0.15 V in 64 samples) is the model bench's `model_agreement` row, "
                     "at every corner in CI.\n\n")
        stream.write("| corner | sine (MHz) | amplitude (V) | samples | stage SFDR (dBc) | model SFDR (dBc) "
                     "| delta (dB) | stage HD2, HD3 (dBc) | model HD2, HD3 (dBc) | |\n")
        stream.write("|---|---|---|---|---|---|---|---|---|---|\n")
        for p in points:
            mhz = 10.0 * p["cycles"] / p["count"]
            stream.write(f"| {p['corner']} | {mhz:.4f} | {p['amplitude']:g} | {p['count']} | {p['stage_sfdr']:.1f} | "
                         f"{p['model_sfdr']:.1f} | {p['delta']:+.2f} | {p['stage_hd2']:.1f}, {p['stage_hd3']:.1f} | "
                         f"{p['model_hd2']:.1f}, {p['model_hd3']:.1f} | "
                         f"{'miss' if abs(p['delta']) > LIMIT_DB else ''} |\n")
        stream.write(f"\n{len(misses)} of {len(points)} points miss; the worst is {bad['delta']:+.2f} dB "
                     f"({bad['corner']}, {10.0 * bad['cycles'] / bad['count']:.4f} MHz, {bad['amplitude']:g} V).\n\n")
        stream.write("## Long records on the model alone\n\n")
        stream.write(f"- spectrum: {COUNT} samples of a 0.3 Vpp sine, {CYCLES} cycles (4.8413 MHz) at 10 MS/s\n")
        stream.write(f"- ramp: {COUNT} samples from 0.75 to 1.05 V; gain is the slope of the least-squares line, "
                     "INL the largest departure of a sample from it\n\n")
        stream.write("| corner | SFDR (dBc) | HD2 (dBc) | HD3 (dBc) | gain (V/V) | INL (uV) | at vin (V) |\n")
        stream.write("|---|---|---|---|---|---|---|\n")
        for corner, sfdr, hd2, hd3, gain, inl, where in rows:
            stream.write(f"| {corner} | {sfdr:.1f} | {hd2:.1f} | {hd3:.1f} | {gain:.5f} | {inl:.1f} | {where:.3f} |\n")


if __name__ == "__main__":
    main()
