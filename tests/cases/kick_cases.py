"""Kick bench outputs for the command-line test"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# operating points that fall or rise evenly with the code
IREF = (0.91, -1e-5)
VCAS = (1.2, -1e-4)
IDIFF = (-630e-6, 20e-6)

# code and departures of IREF and VCAS in mV and of the current in LSB
SAMPLES = [
    (0, 0.5, -1.0, 0.01),
    (63, 3.808, 23.66, 1.0356),
    (0, -4.1, -2.5, -0.02),
    (31, -0.3, 4.0, -0.05),
    (32, 0.1, -0.5, 0.015),
]


def level(line, code):
    start, step = line
    return start + step * code


def dc_text():
    """The operating points as ngspice's wrdata writes them with wr_singlescale and wr_vecnames."""
    lines = [f" {'v-sweep':<24}{'iref':<24}{'vcas':<24}{'idiff':<24}".rstrip()]
    for code in range(64):
        values = [float(code), level(IREF, code), level(VCAS, code), level(IDIFF, code)]
        lines.append(" " + " ".join(f"{value: .12e}" for value in values))
    return "\n".join(lines) + "\n"


def samples_text():
    """The samples as the deck echoes them, six digits each."""
    lines = ["* code iref vcas idiff"]
    for code, iref_mv, vcas_mv, current_lsb in SAMPLES:
        iref = level(IREF, code) + iref_mv * 1e-3
        vcas = level(VCAS, code) + vcas_mv * 1e-3
        idiff = level(IDIFF, code) + current_lsb * IDIFF[1]
        lines.append(f"{code} {iref:.6g} {vcas:.6g} {idiff:.5E}")
    return "\n".join(lines) + "\n"


def main():
    for name, text in (("kick_dc.dat", dc_text()), ("kick_samples.dat", samples_text())):
        (HERE / name).write_text(text)
        print(f"kick_cases: wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
