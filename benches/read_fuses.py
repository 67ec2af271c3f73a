"""Type out the fuse-state sources of benches/read.sp.

Window i (0 to 15) starts at 14 us + 4 us * i and reads the code (i + 8) mod 16. SELk is bit k of
that code until 2.6 us into the window, after READ has fallen, and its complement from then until
the next window, so that a comparator firing on the CLK edge with READ low would load another code.
After the last window the complement of its code stands through the CLK train.
"""

START_US = 14.0
WINDOW_US = 4.0
FLIP_US = 2.6
EDGE_US = 0.001
WINDOWS = 16


def code(window):
    return (window + 8) % 16


def levels(bit):
    """(time in us, level) at each change of SEL<bit>, from 0 s."""
    points = [(0.0, (code(0) >> bit) & 1)]
    for window in range(WINDOWS):
        start = START_US + WINDOW_US * window
        value = (code(window) >> bit) & 1
        for at, level in ((start, value), (start + FLIP_US, 1 - value)):
            if level != points[-1][1]:
                points.append((at, points[-1][1]))
                points.append((at + EDGE_US, level))
    return points


def lines(bit):
    words = [f"{at:g}u {level}" for at, level in levels(bit)]
    rows = [" ".join(words[k:k + 8]) for k in range(0, len(words), 8)]
    text = [f"vsel{bit} sel{bit} 0 pwl({rows[0]}"] + [f"+ {row}" for row in rows[1:]]
    text[-1] += ")"
    return text


if __name__ == "__main__":
    for bit in range(4):
        print("\n".join(lines(bit)))
