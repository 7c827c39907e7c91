from pathlib import Path

import numpy as np

HERE = Path(__file__).parent

# TWO-POLE OPEN-LOOP GAIN
freq = np.logspace(-3, 10, 20 * 13 + 1)
h = 1000 / ((1 + 1j * freq / 100e3) * (1 + 1j * freq / 150e6))
lines = [" " + "".join(f"{name:<16}" for name in ["frequency", "hre", "him"])]
lines += [f" {f: .8e} {z.real: .8e} {z.imag: .8e}" for f, z in zip(freq, h)]
(HERE / "trim_ac.txt").write_text("\n".join(lines) + "\n")
