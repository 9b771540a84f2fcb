"""Draw the band-pass magnitude response at the three corners, with f0 and the -3 dB points.

Reads bpf_ac.dat from the tt, ss_cold and ff_hot folders of a bpf_ac run and writes a small
PNG.  Usage:
    python3 tools/plot_bpf_response.py [RUN_DIR] [OUT_PNG]
"""
import math
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

RUN = sys.argv[1] if len(sys.argv) > 1 else "build/plots/bpf_ac/spec/bpf_ac"
OUT = sys.argv[2] if len(sys.argv) > 2 else "doc/bpf_response.png"
CORNERS = (("tt", "tab:green"), ("ss_cold", "tab:blue"), ("ff_hot", "tab:red"))
UNIT = 1e-6


def response(path):
    table = measure.read_table(path)
    freq = measure.column(table, "frequency")
    magnitude = measure.column(table, "mag")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise measure.MeasureError(f"{path}: frequency is not a rising sweep")
    if np.any(magnitude <= 0):
        raise measure.MeasureError(f"{path}: zero or negative magnitude")
    return freq, magnitude


def edges(freq, magnitude, f0, top):
    # the -3 dB crossings either side of f0, interpolated on log axes as in the bench's f0 and q
    level = math.log(top / math.sqrt(2))
    x, y = np.log(freq), np.log(magnitude)
    peak = int(np.searchsorted(freq, f0))
    below = np.nonzero(y[:peak] < level)[0]
    above = np.nonzero(y[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise measure.MeasureError("the sweep does not reach -3 dB on both sides")
    i = below[-1]
    j = peak + above[0]
    lower = np.interp(level, [y[i], y[i + 1]], [x[i], x[i + 1]])
    upper = np.interp(level, [y[j], y[j - 1]], [x[j], x[j - 1]])
    return math.exp(lower), math.exp(upper)


def main():
    curves = []
    for corner, colour in CORNERS:
        path = os.path.join(RUN, corner, "bpf_ac.dat")
        freq, magnitude = response(path)
        f0, q, top = measure.f0_q(freq, magnitude)
        lower, upper = edges(freq, magnitude, f0, top)
        curves.append((corner, colour, freq, magnitude, f0, q, top, lower, upper))
        print(f"{corner}: f0 {f0:.1f} Hz, -3 dB at {lower:.1f} and {upper:.1f} Hz, q {q:.3f}, "
              f"peak {top / UNIT:.4g} uA/V")

    fig, ax = plt.subplots(figsize=(8, 5))
    for corner, colour, freq, magnitude, f0, q, top, lower, upper in curves:
        peak_db = 20 * math.log10(top / UNIT)
        ax.semilogx(freq, 20 * np.log10(magnitude / UNIT), color=colour, lw=1.5,
                    label=f"{corner}: f0 {f0:.0f} Hz, -3 dB {lower:.0f} to {upper:.0f} Hz, Q {q:.2f}")
        ax.plot([f0], [peak_db], "o", color=colour, ms=6)
        ax.plot([lower, upper], [peak_db - 3.01] * 2, "|", color=colour, ms=12, mew=2)
        ax.axvline(f0, color=colour, lw=0.7, ls=":")
    ax.plot([], [], "ko", ms=6, label="f0 (peak)")
    ax.plot([], [], "k|", ms=12, mew=2, label="-3 dB points")
    ax.set_xlim(curves[0][2][0], curves[0][2][-1])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|I(OUT) / V(INP)| (dB re 1 \u00b5A/V)")
    ax.set_title("band-pass response at three corners, gain code 9, no mismatch", fontsize=10)
    ax.grid(True, which="both", color="0.9", lw=0.6)
    ax.legend(fontsize=8, loc="lower center")
    fig.tight_layout()
    fig.savefig(OUT, dpi=80)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"plot_bpf_response: {error}")
