#!/usr/bin/env python3
"""Outputs of a synthesised netlist that no flop drives"""
import argparse
import json
import re
import sys

# Yosys's flop cells, fine-grained and coarse; latches are not flops
FLOP = re.compile(r"^\$(_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_[NP01]+_|(a|s|al)?dffe?|sdffce|dffsre?)$")


class NetlistError(Exception):
    pass


def load(path, top):
    try:
        with open(path) as stream:
            design = json.load(stream)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise NetlistError(f"{path} is not a Yosys JSON netlist: {error}")
    try:
        module = design["modules"][top]
        ports, cells = module["ports"], module.get("cells", {})
    except (KeyError, TypeError):
        raise NetlistError(f"{path} has no module {top} with ports")
    return ports, cells


def unregistered(ports, cells):
    # which cell and output pin drives each net bit
    drivers = {}
    for name, cell in cells.items():
        try:
            for pin, direction in cell["port_directions"].items():
                if direction == "output":
                    for bit in cell["connections"][pin]:
                        drivers[bit] = (name, cell["type"], pin)
        except (KeyError, TypeError):
            raise NetlistError(f"cell {name} has no port directions or connections")

    outputs = [(name, port) for name, port in ports.items() if port.get("direction") == "output"]
    if not outputs:
        raise NetlistError("the module has no outputs")
    found = []
    for name, port in outputs:
        bits = port.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"output {name} has no bits")
        for index, bit in enumerate(bits):
            where = f"{name}[{index}]" if len(bits) > 1 else name
            driver = drivers.get(bit) if isinstance(bit, int) else None
            if driver is None:
                found.append(f"{where}: driven by no cell ({bit})")
            elif not (FLOP.match(driver[1]) and driver[2] == "Q"):
                found.append(f"{where}: driven by {driver[1]} {driver[0]}, pin {driver[2]}")
    return found


def main(argv):
    parser = argparse.ArgumentParser(description="count the outputs of a Yosys JSON netlist that no flop drives")
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    arguments = parser.parse_args(argv)
    try:
        found = unregistered(*load(arguments.netlist, arguments.top))
    except NetlistError as error:
        print(f"flop_outputs.py: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"UNREGISTERED {line}")
    print(f"unregistered_outputs = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
