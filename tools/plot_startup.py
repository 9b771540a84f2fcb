"""Draw the start-up from the ten initial states and the supply ramp: core output current and IENV.

Reads startup_wave_1.dat to startup_wave_10.dat, startup_wave_ramp.dat and the valid state
printed in run.log from a startup run folder, and writes a small PNG.  Usage:
    python3 tools/plot_startup.py [RUN_DIR] [OUT_PNG]
"""
import os
import re
import sys

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

RUN = sys.argv[1] if len(sys.argv) > 1 else "build/plots/startup/spec/startup/tt"
OUT = sys.argv[2] if len(sys.argv) > 2 else "doc/startup.png"
STATES = [str(k) for k in range(1, 11)] + ["ramp"]
STOP = 10e-3
LIMIT = 5e-3


def valid_state(path):
    if not os.path.isfile(path):
        raise measure.MeasureError(f"no simulator log: {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(valid_iout_na|valid_ienv_pa) = (\S+)$", line.strip())
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise measure.MeasureError(f"{path}: not a number: {line.strip()}")
    for name in ("valid_iout_na", "valid_ienv_pa"):
        if name not in found:
            raise measure.MeasureError(f"{path}: no {name} line")
    return found["valid_iout_na"] * 1e-9, found["valid_ienv_pa"] * 1e-12


def run(name):
    path = os.path.join(RUN, f"startup_wave_{name}.dat")
    table = measure.read_table(path)
    t = measure.column(table, "time")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError(f"{path}: time does not rise")
    if t[-1] < STOP * (1 - 1e-9):
        raise measure.MeasureError(f"{path}: run ends at {t[-1]} s, before {STOP} s")
    return t, measure.column(table, "iout"), measure.column(table, "ienv")


def main():
    iout_valid, ienv_valid = valid_state(os.path.join(RUN, "run.log"))
    runs = {name: run(name) for name in STATES}

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    colours = plt.get_cmap("tab10").colors
    for index, name in enumerate(STATES):
        t, iout, ienv = runs[name]
        style = {"color": "k", "ls": "--", "lw": 1.2} if name == "ramp" else {"color": colours[index], "lw": 0.9}
        label = "supply ramp" if name == "ramp" else f"state {name}"
        top.plot(t * 1e3, iout * 1e9, label=label, **style)
        bottom.plot(t * 1e3, ienv * 1e9, **style)

    # both currents spike to microamperes before they settle: linear near the valid state, log beyond
    for ax, value, threshold, unit in ((top, iout_valid, 100, "core output I(OUT) (nA)"),
                                       (bottom, ienv_valid, 0.1, "IENV (nA)")):
        ax.axhline(value * 1e9, color="0.3", lw=0.8, ls=":")
        ax.axvline(LIMIT * 1e3, color="tab:red", lw=1.2)
        ax.set_yscale("symlog", linthresh=threshold, linscale=1.0)
        ax.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda y, _: f"{y:g}"))
        ax.set_ylabel(unit, fontsize=9)
        ax.grid(True, color="0.9", lw=0.6)
    top.text(LIMIT * 1e3 + 0.08, 0.95, "5 ms limit", color="tab:red", fontsize=8, va="top",
             transform=top.get_xaxis_transform())
    top.text(STOP * 1e3 - 0.08, iout_valid * 1e9, f"valid {iout_valid * 1e9:.1f} nA", fontsize=8,
             ha="right", va="bottom", color="0.3")
    bottom.text(STOP * 1e3 - 0.08, ienv_valid * 1e9, f"valid {ienv_valid * 1e12:.0f} pA", fontsize=8,
                ha="right", va="bottom", color="0.3")
    bottom.set_xlim(0, STOP * 1e3)
    bottom.set_xlabel("time (ms)")
    handles, labels = top.get_legend_handles_labels()
    fig.legend(handles, labels, fontsize=8, loc="center right", handlelength=1.8)
    fig.suptitle("start-up at tt from ten initial states and the supply ramp, no tone", fontsize=10)
    fig.tight_layout(rect=(0, 0, 0.85, 1))
    fig.savefig(OUT, dpi=80)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"plot_startup: {error}")
