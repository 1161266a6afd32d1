"""Writes truncated.dat and garbled.dat, two broken wrdata files for the measurement tests."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent

time = np.arange(0, 4e-9, 5e-12)
value = 0.3 * np.sin(2 * np.pi * 2.5e9 * time)
lines = ["time v(outp) v(outn)"] + [f"{t:.6e} {v:.6e} {-v:.6e}" for t, v in zip(time, value)]
text = "\n".join(lines) + "\n"

# cut in the middle of a line, as a run stopped while writing leaves it
(HERE / "truncated.dat").write_text(text[: len(text) // 2 + 7])

# one exponent mark lost
lines[200] = lines[200].replace("e", "x", 1)
(HERE / "garbled.dat").write_text("\n".join(lines) + "\n")
