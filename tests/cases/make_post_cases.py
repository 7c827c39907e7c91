import math
from pathlib import Path

import numpy as np

from dsm.post import BITS, FIRST_BIT

HERE = Path(__file__).parent
VDD = 1.8
PERIOD = 156.25e-9
EDGE = 1e-9
CYCLES = FIRST_BIT + BITS


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


# MODULATOR RECORD

def mod_case():
    offsets = [0, EDGE, PERIOD / 4, PERIOD / 4 + EDGE, PERIOD / 2, PERIOD / 2 + EDGE]
    rows = []
    for cycle in range(CYCLES):
        start = 10e-9 + cycle * PERIOD
        for point, offset in enumerate(offsets):
            if point in (2, 3) and cycle != 300:
                continue
            rows.append((cycle, point, start + offset))

    bits = [0 if k < FIRST_BIT or k % 4 == 0 else 1 for k in range(CYCLES + 1)]
    columns = {name: [] for name in
               ["time", "clk", "dout", "ph1", "ph2", "o1p", "o1n", "o2p", "o2n",
                "ivdd", "ivrefp", "ivrefn"]}
    for cycle, point, time in rows:
        first_half = 1 <= point <= 4
        owner = cycle - 1 if point == 0 else cycle
        counted = FIRST_BIT - 1 <= owner <= FIRST_BIT + BITS + 1

        # CM errors at the ends of each half cycle, with one spike in the middle of a phase
        error1 = 0.025 if owner == 200 and not first_half else 0.004
        error2 = -0.020
        if cycle == 300 and point == 2:
            error2 = 0.035
        if not counted:
            error1 = error2 = 0.100

        columns["time"].append(time)
        columns["clk"].append(VDD if first_half else 0.0)
        columns["ph1"].append(VDD if first_half else 0.0)
        columns["ph2"].append(0.0 if first_half else VDD)
        columns["dout"].append(VDD * bits[cycle + (point == 5)])
        columns["o1p"].append(0.9 + error1 + 0.2)
        columns["o1n"].append(0.9 + error1 - 0.2)
        columns["o2p"].append(0.9 + error2 - 0.1)
        columns["o2n"].append(0.9 + error2 + 0.1)
        columns["ivdd"].append(300e-6 if counted else 1e-3)
        columns["ivrefp"].append(10e-6)
        columns["ivrefn"].append(-10e-6)
    write(HERE / "post_mod.txt", columns)


# INTEGRATOR STEP

def settle_case(name, tau, step):
    t = np.concatenate((np.arange(0, 150e-9, 0.5e-9), np.arange(150e-9, 260e-9, 0.1e-9),
                        np.arange(260e-9, 600e-9, 0.5e-9)))
    t = np.round(t, 15)
    ph2d_pulses = [(20e-9, 60e-9), (151e-9, 499e-9)]
    ph2_pulses = [(19e-9, 61e-9), (150e-9, 500e-9)]

    def pulses(edges):
        v = np.zeros_like(t)
        for rise, fall in edges:
            v = np.maximum(v, np.clip(np.minimum((t - rise) / EDGE, (fall + EDGE - t) / EDGE), 0, 1))
        return VDD * v

    start = 151.5e-9
    diff = np.where(t <= start, 0.0, step * (1 - np.exp(-(t - start) / tau)))
    # An earlier disturbance before the step must be ignored
    diff = diff + np.where((t > 30e-9) & (t < 40e-9), 0.05, 0.0)
    write(HERE / name, {
        "time": t,
        "ph2": pulses(ph2_pulses),
        "ph2d": pulses(ph2d_pulses),
        "o1p": 0.9 + diff / 2,
        "o1n": 0.9 - diff / 2,
    })


# COMPARATOR OFFSET

def offset_case(name, flip_after_one, flip_after_zero):
    """The deck's bisection against a comparator that decides 1 above each flip point, in mV."""
    bracket = {"high": [-50.0, 50.0], "low": [-50.0, 50.0]}
    flips = {"high": flip_after_one, "low": flip_after_zero}
    lines = ["Note: Compatibility modes selected: hs a", "Circuit: * run at tt, 1.8 v, 27 c"]
    for trial in range(10):
        tested = {}
        for side in ("high", "low"):
            mv = sum(bracket[side]) / 2
            bit = int(mv > flips[side])
            bracket[side][bit] = mv
            tested[side] = (mv, bit)
        lines += ["Reset re-loads circuit * run at tt, 1.8 v, 27 c",
                  "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                  f"offset_trial {trial} 1 {tested['high'][0]:g} {tested['high'][1]} "
                  f"0 {tested['low'][0]:g} {tested['low'][1]}"]
    lines += ["", "Total analysis time (seconds) = 221.5"]
    (HERE / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    mod_case()
    settle_case("post_settle_pos.txt", 6e-9, 0.19)
    settle_case("post_settle_neg.txt", 7e-9, -0.19)
    print("settle_pos_ns", 6 * math.log(1000), "settle_neg_ns", 7 * math.log(1000))
    offset_case("post_offset_pos.log", 2.34, 2.66)
    offset_case("post_offset_neg.log", -7.41, -7.19)
