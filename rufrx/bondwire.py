# ==============================================================================
# bondwire.py  three coupled bond wires from Grover's formulas
# ==============================================================================
#
# Inductances follow F. W. Grover, Inductance Calculations (straight round wire,
# and two parallel filaments of equal length). Capacitance is that of two
# parallel cylinders in free space.

import argparse
import math

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
RHO_GOLD = 2.44e-8

LENGTH = 1.0e-3
DIAMETER = 25e-6
PITCH = 100e-6
WIRES = ("a", "v", "b")         # aggressor A, victim, aggressor B
SECTIONS = 2


def self_inductance(length, radius):
    """Low-frequency self inductance of a straight round wire, in henries."""
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / radius) - 0.75)


def mutual_inductance(length, distance):
    """Mutual inductance of two parallel wires of equal length, in henries."""
    ratio = length / distance
    return MU0 / (2 * math.pi) * length * (
        math.log(ratio + math.sqrt(1 + ratio ** 2))
        - math.sqrt(1 + 1 / ratio ** 2)
        + 1 / ratio)


def wire_capacitance(length, radius, distance):
    """Capacitance between two parallel round wires, in farads."""
    return math.pi * EPSILON0 * length / math.acosh(distance / (2 * radius))


def resistance(length, radius):
    return RHO_GOLD * length / (math.pi * radius ** 2)


def parameters(length=LENGTH, diameter=DIAMETER, pitch=PITCH):
    radius = diameter / 2
    return {
        "self": self_inductance(length, radius),
        "mutual_near": mutual_inductance(length, pitch),
        "mutual_far": mutual_inductance(length, 2 * pitch),
        "capacitance": wire_capacitance(length, radius, pitch),
        "resistance": resistance(length, radius),
    }


def subcircuit(length=LENGTH, diameter=DIAMETER, pitch=PITCH):
    values = parameters(length, diameter, pitch)
    inductance = values["self"] / SECTIONS
    near = values["mutual_near"] / values["self"]
    far = values["mutual_far"] / values["self"]
    capacitance = values["capacitance"]
    lines = [
        "* " + "=" * 78,
        "* bondwire.sp  three coupled bond wires, generated",
        "* " + "=" * 78,
        "*",
        "* Written by python3 -m rufrx.bondwire; edit the generator, not this file.",
        f"* gold, {length * 1e3:.2f} mm long, {diameter * 1e6:.0f} um diameter, "
        f"{pitch * 1e6:.0f} um pitch, {SECTIONS} sections a wire",
        f"* self {values['self'] * 1e9:.3f} nH, mutual {values['mutual_near'] * 1e9:.3f} nH "
        f"(adjacent) and {values['mutual_far'] * 1e9:.3f} nH (outer pair), "
        f"wire to wire {capacitance * 1e15:.2f} fF",
        "* The outer pair's capacitance is left out because the victim wire screens it.",
        "",
        ".subckt bondwire a1 a2 v1 v2 b1 b2",
    ]
    for wire in WIRES:
        nodes = [f"{wire}1"] + [f"{wire}_{k}" for k in range(1, 2 * SECTIONS)] + [f"{wire}2"]
        for section in range(SECTIONS):
            start, middle, end = nodes[2 * section], nodes[2 * section + 1], nodes[2 * section + 2]
            lines.append(f"r{wire}{section} {start} {middle} "
                         f"{values['resistance'] / SECTIONS:.4e}")
            lines.append(f"l{wire}{section} {middle} {end} {inductance:.4e}")
    for section in range(SECTIONS):
        lines.append(f"kav{section} la{section} lv{section} {near:.5f}")
        lines.append(f"kvb{section} lv{section} lb{section} {near:.5f}")
        lines.append(f"kab{section} la{section} lb{section} {far:.5f}")
    taps = ["1"] + [f"_{2 * k}" for k in range(1, SECTIONS)] + ["2"]
    for index, tap in enumerate(taps):
        share = 0.5 if index in (0, len(taps) - 1) else 1.0
        value = capacitance * share / SECTIONS
        for left, right in (("a", "v"), ("v", "b")):
            lines.append(f"c{left}{right}{index} {left}{tap} {right}{tap} {value:.4e}")
    lines.append(".ends bondwire")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the bond-wire subcircuit")
    parser.add_argument("output", nargs="?", default="bench/bondwire.sp")
    arguments = parser.parse_args()
    with open(arguments.output, "w") as out:
        out.write(subcircuit())


if __name__ == "__main__":
    main()
