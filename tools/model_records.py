#!/usr/bin/env python3
"""Long records from the fitted channel model: the envelope from 0.01 to 30 mV rms, and f0
and input noise over every gain code, at each corner; the envelope plot of the datasheet.

Usage: model_records.py RUN_FOLDER PLOT RECORD [RUN_NAME], where RUN_FOLDER holds one
folder per corner (tt, ss_cold, ff_hot), each with the model.json that model/characterise.py
wrote.
"""

import json
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from incus_model import Channel  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = np.geomspace(0.01e-3, 30e-3, 73)


PARAMETERS = (
    ("envelope deviation, 0.1 to 10 mV (dB)", "env_dev_db", 2),
    ("model f0 (Hz)", "model_f0_hz", 0),
    ("transistors' f0, bpf_ac in the same run (Hz)", "chan_f0_hz", 0),
    ("f0 error (%)", "f0_err_pct", 2),
    ("model Q", "model_q", 3),
    ("transistors' Q", "chan_q", 3),
    ("I0 = sqrt(I_c1 I_a2) (nA)", "i0_na", 2),
    ("damping current I_q (nA)", "i_damping_na", 2),
    ("slope factor n", "slope_n", 3),
    ("C1, node (pF)", "c1_pf", 1),
    ("C2, node (pF)", "c2_pf", 1),
    ("I_IN (nA)", "i_in_na", 2),
    ("compression amplitude a_c (nA)", "compression_na", 0),
    ("OTA gm at code 9 (uA/V)", "gm_ua_v", 3),
    ("OTA tanh range V_lin (mV)", "v_lin_mv", 1),
    ("tail per code step (nA)", "tail_unit_na", 3),
    ("rectifier gain, positive half", "rect_gain_pos", 3),
    ("rectifier gain, negative half", "rect_gain_neg", 3),
    ("rectifier offset (pA)", "rect_offset_pa", 1),
    ("rectifier dead zone (pA)", "rect_dead_zone_pa", 1),
    ("rectifier idle (pA)", "rect_idle_pa", 2),
    ("low-pass gain at 1 nA", "lpf_gain", 3),
    ("low-pass exponent", "lpf_exponent", 4),
    ("low-pass offset (pA)", "lpf_offset_pa", 2),
    ("low-pass pole (Hz)", "lpf_fc_hz", 0),
    ("input noise, 700 Hz to 1.4 kHz, code 9 (uV rms)", "model_vn_uvrms", 1),
)


class RecordError(Exception):
    pass


def load(folder, corner):
    path = os.path.join(folder, corner, "model.json")
    if not os.path.isfile(path):
        raise RecordError(f"no model at {path}")
    try:
        with open(path) as handle:
            record = json.load(handle)
        return record, Channel.from_parameters(record["model"])
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: {error}")


def deviation_db(channel, levels):
    k = channel.envelope(1e-3) / 1e-3
    return np.array([20 * math.log10(channel.envelope(v) / (k * v)) for v in levels])


def within(levels, deviation, limit=1.0):
    """Widest run of levels around 1 mV whose deviation stays inside +-limit."""
    centre = int(np.argmin(np.abs(levels - 1e-3)))
    low = high = centre
    while low > 0 and abs(deviation[low - 1]) <= limit:
        low -= 1
    while high < len(levels) - 1 and abs(deviation[high + 1]) <= limit:
        high += 1
    return levels[low], levels[high]


def plot(record, channel, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    envelope = np.array([channel.envelope(v) for v in LEVELS])
    points = np.array(record["chan_envelope"])
    top.loglog(LEVELS * 1e3, envelope * 1e9, label="model")
    top.loglog(points[:, 0] * 1e3, points[:, 1] * 1e9, "o", label="transistors (channel transient)")
    top.set_ylabel("mean IENV (nA)")
    top.set_title("Envelope against input level at 1 kHz, tt")
    top.legend(loc="upper left", fontsize=8)

    k = channel.envelope(1e-3) / 1e-3
    bottom.semilogx(LEVELS * 1e3, deviation_db(channel, LEVELS), label="model against k v, k at 1 mV")
    k_points = np.interp(1e-3, points[:, 0], points[:, 1]) / 1e-3
    bottom.semilogx(points[:, 0] * 1e3, 20 * np.log10(points[:, 1] / (k_points * points[:, 0])), "o",
                    label="transistors against their own k v")
    for level, measured in points:
        difference = 20 * math.log10(channel.envelope(level) / measured)
        bottom.annotate(f"model {difference:+.2f} dB", (level * 1e3, 20 * math.log10(measured / (k * level))),
                        textcoords="offset points", xytext=(4, -12), fontsize=7)
    for edge in (-1, 1):
        bottom.axhline(edge, color="tab:red", linewidth=0.8)
    bottom.axvspan(0.1, 10, color="tab:green", alpha=0.06)
    bottom.set_ylim(-2.5, 1.5)
    bottom.set_xlabel("input (mV rms)")
    bottom.set_ylabel("deviation (dB)")
    bottom.legend(loc="lower center", fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.strip().splitlines()[-3], file=sys.stderr)
        return 2
    folder, plot_path, record_path = argv[1:4]
    source = argv[4] if len(argv) == 5 else "by `make model-records`"
    try:
        models = {corner: load(folder, corner) for corner in CORNERS}
        if "chan_envelope" not in models["tt"][0]:
            raise RecordError("the tt model has no channel envelope points")
        lines = ["The records below are written by tools/model_records.py from the model runs named",
                 f"{source}; do not edit them by hand.", "",
                 "| corner | envelope within +-1 dB of k v (mV rms) | deviation at 0.01 / 0.1 / 10 / 30 mV (dB) |",
                 "|---|---|---|"]
        for corner, (_, channel) in models.items():
            deviation = deviation_db(channel, LEVELS)
            low, high = within(LEVELS, deviation)
            marks = [float(np.interp(math.log(v), np.log(LEVELS), deviation)) for v in (0.01e-3, 0.1e-3, 10e-3, 30e-3)]
            lines.append(f"| {corner} | {low * 1e3:.3g} to {high * 1e3:.3g} | "
                         + " / ".join(f"{m:+.2f}" for m in marks) + " |")
        lines += ["", "| parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
        for label, key, digits in PARAMETERS:
            cells = []
            for corner in CORNERS:
                value = models[corner][0]["figures"].get(key)
                cells.append("-" if value is None or not math.isfinite(value) else f"{value:.{digits}f}")
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        lines += ["", "The model's f0 does not depend on the gain code: the code sets only the OTA's tail,",
                  "and the OTA adds only its output current at the core's input.",
                  "", "| code | " + " | ".join(f"f0 {c} (Hz) | noise {c} (uV rms)" for c in CORNERS) + " |",
                  "|---|" + "---|---|" * len(CORNERS)]
        for code in range(16):
            cells = []
            for corner, (_, channel) in models.items():
                cells += [f"{channel.bandpass.f0:.0f}", f"{channel.noise_rms(code=code) * 1e6:.1f}"]
            lines.append(f"| {code} | " + " | ".join(cells) + " |")
        with open(record_path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        plot(*models["tt"], plot_path)
    except (RecordError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
