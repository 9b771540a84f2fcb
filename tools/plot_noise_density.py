"""Draw the input-referred noise density with the band shaded, and each block's share of the band.

Reads noise.dat (inoise_spectrum) and noise_parts.txt (per-device totals over the band) from a
noise run folder and writes a small PNG.  Usage:
    python3 tools/plot_noise_density.py [RUN_DIR] [OUT_PNG]
"""
import math
import os
import sys

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

RUN = sys.argv[1] if len(sys.argv) > 1 else "build/plots/noise/spec/noise/tt"
OUT = sys.argv[2] if len(sys.argv) > 2 else "doc/noise_density.png"
LOW, HIGH, SPOT = 700.0, 1400.0, 1000.0
UNIT = 1e-6


def main():
    path = os.path.join(RUN, "noise.dat")
    table = measure.read_table(path)
    freq = measure.column(table, "frequency")
    density = measure.column(table, "inoise_spectrum")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise measure.MeasureError(f"{path}: frequency is not a rising sweep")
    if np.any(density <= 0):
        raise measure.MeasureError(f"{path}: zero or negative noise density")
    rms = measure.noise_rms(freq, density, LOW, HIGH)
    spot = float(np.exp(np.interp(math.log(SPOT), np.log(freq), np.log(density))))

    parts = os.path.join(RUN, "noise_parts.txt")
    try:
        shares = measure.block_shares(parts)
    except ValueError as error:
        raise measure.MeasureError(f"{parts}: {error}")
    blocks = sorted(shares, key=shares.get)
    block_rms = [rms * math.sqrt(shares[block]) / UNIT for block in blocks]
    print(f"density at {SPOT:.0f} Hz: {spot / UNIT:.4g} uV/rtHz; {LOW:.0f} to {HIGH:.0f} Hz: {rms / UNIT:.4g} uV rms")
    for block, value in zip(blocks, block_rms):
        print(f"  {block.lstrip('x')}: {value:.4g} uV rms, {100 * shares[block]:.1f}% of the power")

    fig, (ax, bars) = plt.subplots(1, 2, figsize=(8, 5), gridspec_kw={"width_ratios": [1.9, 1]})
    ax.axvspan(LOW, HIGH, color="#f2d7a0", label=f"{LOW:.0f} Hz to {HIGH / 1e3:.1f} kHz: "
               f"{rms / UNIT:.1f} \u00b5V rms")
    ax.semilogx(freq, density / UNIT, color="tab:blue", lw=1.5, label="input-referred density")
    ax.plot([SPOT], [spot / UNIT], "ko", ms=5, label=f"{spot / UNIT:.2f} \u00b5V/\u221aHz at 1 kHz")
    ax.set_xlim(freq[0], freq[-1])
    ax.set_ylim(0, 1.15 * density.max() / UNIT)
    ticks = [f for f in (500, 700, 1000, 1400, 2000) if freq[0] * (1 - 1e-6) <= f <= freq[-1] * (1 + 1e-6)]
    ax.set_xticks(ticks, [f"{f:g}" for f in ticks])
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (\u00b5V/\u221aHz)")
    ax.grid(True, which="both", color="0.9", lw=0.6)
    ax.legend(fontsize=8, loc="upper right")

    labels = [block.lstrip("x") for block in blocks]
    bars.barh(labels, block_rms, color="tab:blue")
    for y, value in enumerate(block_rms):
        bars.text(value * 1.15, y, f"{value:.2g}", va="center", fontsize=8)
    bars.set_xscale("log")
    bars.set_xlim(min(block_rms) / 2, max(block_rms) * 8)
    bars.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda x, _: f"{x:g}"))
    bars.set_xlabel("\u00b5V rms in band")
    bars.set_title("each block's share", fontsize=9)
    bars.tick_params(axis="y", labelsize=8)
    bars.grid(True, axis="x", which="major", color="0.9", lw=0.6)
    fig.suptitle("input-referred noise at tt, gain code 9 (.noise)", fontsize=10)
    fig.tight_layout()
    fig.savefig(OUT, dpi=80)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"plot_noise_density: {error}")
