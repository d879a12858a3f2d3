#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py   writes the wrdata test tables in this folder
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def main():
    freq = 100 * 10 ** (np.arange(401) / 100)
    s = 1j * freq / 6310.0
    h = s / (s * s + s + 1)
    lines = [" frequency  real(v(vout))  imag(v(vout))"]
    lines += [f" {f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(freq, h)]
    (HERE / "bandpass_ac.dat").write_text("\n".join(lines) + "\n")

    # one row cut short by a nan, as a crashed run can leave it
    garbled = lines[:10] + [" 1.20000000e+03 0.5 nan"] + lines[10:20]
    (HERE / "garbled_ac.dat").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
