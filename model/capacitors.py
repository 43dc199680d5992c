"""MIM capacitance at the corner, by an AC block simulation of each drawn size."""

import math

MIM = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY = 1e6


def deck(sizes):
    """An AC deck with one MIM of each (width, length) between a 1 V source and ground."""
    lines = ["* MIM capacitance of each drawn size at the corner, for the behavioural model",
             ".include $SIGNOFF_HEADER"]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vmim{index} mim{index} 0 dc 0 ac 1")
        lines.append(f"xmim{index} mim{index} 0 {MIM} W={width:g} L={length:g} MF=1 m=1")
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(len(sizes)):
        lines.append(f"let mim{index}_af = abs(imag(i(vmim{index}))) / (2 * pi * {FREQUENCY:g}) * 1e18")
        lines.append(f'echo "mim{index}_af = $&mim{index}_af"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def names(sizes):
    return [f"mim{index}_af" for index in range(len(sizes))]


def table(sizes, figures):
    """(width, length) -> farads, from the figures the deck printed."""
    capacitance = {}
    for index, size in enumerate(sizes):
        value = figures[f"mim{index}_af"] * 1e-18
        if not value > 0 or math.isinf(value):
            raise ValueError(f"MIM {size} reads {value} F")
        capacitance[size] = value
    return capacitance
