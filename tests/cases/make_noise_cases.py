"""Generates the noise_*.txt cases of tests/test_measure.py in the ngspice wrdata format.

Run from the repository root: python3 tests/cases/make_noise_cases.py
"""

from pathlib import Path

import numpy as np

TAU = 12.5e-9
WHITE_DENSITY = 100e-9
POINTS_PER_DECADE = 50
FMIN = 1e3
FMAX = 10e9


def spectrum():
    decades = round(np.log10(FMAX / FMIN))
    frequency = FMIN * 10 ** (np.arange(decades * POINTS_PER_DECADE + 1) / POINTS_PER_DECADE)
    s = 2j * np.pi * frequency * TAU
    return frequency, WHITE_DENSITY * np.abs(s / (1 + s) ** 3)


def rows(frequency, density):
    return [f"{f: .8e} {d: .8e} \n" for f, d in zip(frequency, density)]


def main(folder):
    frequency, density = spectrum()
    header = f" {'frequency':<15} {'onoise_spectrum':<15}\n"
    lines = rows(frequency, density)
    middle = int(np.searchsorted(frequency, 1e6))
    short = int(np.searchsorted(frequency, 1e8))

    cases = {
        "noise_good.txt": header + "".join(lines),
        "noise_cut_field.txt": header + "".join(lines[:middle]) + lines[middle][:16],
        "noise_cut_digits.txt": header + "".join(lines[:middle]) + lines[middle][:24],
        "noise_cut_row.txt": header + "".join(lines[:short + 1]),
    }

    # a letter O in place of a zero, as a corrupted copy would show
    garbled = list(lines)
    garbled[middle] = garbled[middle].replace("e-0", "e-O", 1)
    cases["noise_garbled.txt"] = header + "".join(garbled)

    for name, text in cases.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(Path(__file__).resolve().parent)
