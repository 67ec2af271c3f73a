"""Type out the piecewise-linear sources of the fuse bank's testbenches.

    python3 benches/fuse_sources.py read      the vsel sources of benches/read.sp
    python3 benches/fuse_sources.py trimmed   the vsel and vref sources of benches/trimmed.sp

read: window i (0 to 15) starts at 14 us + 4 us * i and reads the code (i + 8) mod 16. SELk is bit k
of that code until 2.6 us into the window, after READ has fallen, and its complement from then until
the next window, so that a comparator firing on the CLK edge with READ low would load another code.
After the last window the complement of its code stands through the CLK train.

trimmed: window i starts at 14 us + 12 us * i and reads TRIMMED_CODES[i]. SELk is bit k of the code
for the whole window, and TREFk, the reference OTA's TRIMk, steps to it at 1.2 us into the window,
as the bank decides.
"""

import sys

EDGE_US = 0.001
START_US = 14.0

READ_WINDOW_US = 4.0
READ_FLIP_US = 2.6
READ_WINDOWS = 16

TRIMMED_WINDOW_US = 12.0
TRIMMED_STEP_US = 1.2
TRIMMED_CODES = [0, 3, 8, 11, 5, 14]


def read_code(window):
    return (window + 8) % 16


def steps(changes, first):
    """(time in us, level) points of a source that holds `first` and then each (time, level) of `changes`."""
    points = [(0.0, first)]
    for at, level in changes:
        if level != points[-1][1]:
            points.append((at, points[-1][1]))
            points.append((at + EDGE_US, level))
    return points


def read_levels(bit):
    changes = []
    for window in range(READ_WINDOWS):
        start = START_US + READ_WINDOW_US * window
        value = (read_code(window) >> bit) & 1
        changes += [(start, value), (start + READ_FLIP_US, 1 - value)]
    return steps(changes, (read_code(0) >> bit) & 1)


def trimmed_levels(bit, delay):
    changes = [(START_US + TRIMMED_WINDOW_US * window + delay, (code >> bit) & 1) for window, code in enumerate(TRIMMED_CODES)]
    return steps(changes, 0)


def source(name, nodes, points, level="1"):
    words = [f"{at:g}u {level if value else 0}" for at, value in points]
    rows = [" ".join(words[k:k + 8]) for k in range(0, len(words), 8)]
    text = [f"{name} {nodes} pwl({rows[0]}"] + [f"+ {row}" for row in rows[1:]]
    text[-1] += ")"
    return text


def lines(bench):
    if bench == "read":
        return [line for bit in range(4) for line in source(f"vsel{bit}", f"sel{bit} 0", read_levels(bit))]
    if bench == "trimmed":
        out = [line for bit in range(4) for line in source(f"vsel{bit}", f"sel{bit} 0", trimmed_levels(bit, 0.0))]
        out += [line for bit in range(4) for line in source(f"vref{bit}", f"tref{bit} 0", trimmed_levels(bit, TRIMMED_STEP_US), "{vdd}")]
        return out
    raise SystemExit(f"fuse_sources.py: no testbench named '{bench}' (read, trimmed)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: fuse_sources.py read|trimmed")
    print("\n".join(lines(sys.argv[1])))
