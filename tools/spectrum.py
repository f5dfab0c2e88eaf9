#!/usr/bin/env python3
"""Spectrum of coherent samples"""
import argparse
import math
import sys

import numpy as np


class SpectrumError(Exception):
    pass


def read_samples(path, count, column=1):
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")
    values = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        # one sample a line, or wrdata's scale and value
        if len(words) != column:
            raise SpectrumError(f"{path}:{number}: expected {column} field{'s' if column > 1 else ''}, found {len(words)}")
        word = words[column - 1]
        try:
            value = float(word)
        except ValueError:
            raise SpectrumError(f"{path}:{number}: '{word}' is not a number")
        if not math.isfinite(value):
            raise SpectrumError(f"{path}:{number}: sample is {word}")
        values.append(value)
    if len(values) != count:
        raise SpectrumError(f"{path}: {len(values)} samples, expected {count}")
    return np.array(values)


def folded_bin(harmonic, cycles, count):
    position = (harmonic * cycles) % count
    return count - position if position > count // 2 else position


def power_spectrum(samples):
    # Coherent record: every tone sits on one bin, so no window is applied.
    spectrum = np.fft.rfft(samples - samples.mean()) / len(samples)
    return np.abs(spectrum) ** 2


def analyse(samples, cycles):
    count = len(samples)
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise SpectrumError(f"{cycles} cycles in {count} samples is not a coherent record")
    power = power_spectrum(samples)
    carrier = power[cycles]
    if carrier <= 1e-30 or carrier < 10 * np.delete(power[1:], cycles - 1).max():
        raise SpectrumError(f"no carrier at bin {cycles}: the record does not hold the expected sine")

    # worst spur over every bin but DC and the carrier
    spurs = power.copy()
    spurs[0] = 0.0
    spurs[cycles] = 0.0
    worst = int(np.argmax(spurs))
    floor = carrier * 1e-30

    def dbc(level):
        return 10 * math.log10(max(level, floor) / carrier)

    harmonics = {}
    for harmonic in (2, 3):
        place = folded_bin(harmonic, cycles, count)
        if place in (0, cycles):
            raise SpectrumError(f"harmonic {harmonic} folds onto bin {place}")
        harmonics[harmonic] = dbc(power[place])
    return {"sfdr_dbc": -dbc(spurs[worst]), "worst_bin": worst, "hd2_dbc": harmonics[2], "hd3_dbc": harmonics[3],
            "carrier_vpp": 4 * math.sqrt(carrier)}


def main(argv):
    parser = argparse.ArgumentParser(description="SFDR and harmonics of coherent samples")
    parser.add_argument("measure", choices=["sfdr", "harmonics"])
    parser.add_argument("file")
    parser.add_argument("--count", type=int, required=True, help="samples in the record")
    parser.add_argument("--cycles", type=int, required=True, help="sine cycles in the record")
    parser.add_argument("--column", type=int, default=1, choices=[1, 2],
                        help="field of each line that holds the sample (2: ngspice's wrdata, scale then value)")
    parser.add_argument("--prefix", default="", help="put before every figure's name, to tell two records apart")
    arguments = parser.parse_args(argv)
    prefix = arguments.prefix
    if prefix and not prefix.replace("_", "").isalnum():
        print(f"spectrum.py: prefix '{prefix}' is not a name", file=sys.stderr)
        return 1
    try:
        found = analyse(read_samples(arguments.file, arguments.count, arguments.column), arguments.cycles)
    except SpectrumError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1

    print(f"{prefix}carrier_vpp = {found['carrier_vpp']:.6g}")
    if arguments.measure == "sfdr":
        print(f"{prefix}sfdr_dbc = {found['sfdr_dbc']:.3f}")
        print(f"{prefix}worst_spur_bin = {found['worst_bin']}")
    print(f"{prefix}hd2_dbc = {found['hd2_dbc']:.3f}")
    print(f"{prefix}hd3_dbc = {found['hd3_dbc']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
