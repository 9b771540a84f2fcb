"""Draw the bpf_core state space (zero-current contours and flow) without and with ope.

Reads the statespace bench's grids (statespace_noope.txt, statespace_down.txt) from a
run folder and writes a small PNG.  Usage:
    python3 tools/plot_statespace.py [RUN_DIR] [OUT_PNG]
"""
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

RUN = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/incus.sim.statespace/spec/statespace/tt"
OUT = sys.argv[2] if len(sys.argv) > 2 else "doc/statespace.png"
SLOW = 100e-12


def squash(i):
    # signed log compression for the arrows: 1 pA -> 0, 1 uA -> 6
    return np.sign(i) * np.log10(1.0 + np.abs(i) / 1e-12)


fig, axes = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
for ax, name, title in zip(axes, ("noope", "down"), ("without ope", "with ope")):
    v1, v2, i1, i2 = measure.read_grid(os.path.join(RUN, f"statespace_{name}.txt"))
    ax.contourf(v1, v2, (np.abs(i2) < SLOW).astype(float), levels=[0.5, 1.5], colors=["#f2d7a0"])
    ax.contour(v1, v2, i1, levels=[0], colors="tab:blue", linewidths=1.2)
    ax.contour(v1, v2, i2, levels=[0], colors="tab:red", linewidths=1.2)
    step = max(1, v1.shape[0] // 15)
    ax.quiver(v1[::step, ::step], v2[::step, ::step], squash(i1[::step, ::step]), squash(i2[::step, ::step]),
              angles="xy", color="0.45", width=0.003)
    for x, y in measure.equilibria(v1, v2, i1, i2, slow=SLOW):
        ax.plot(x, y, "ko", mfc="none", ms=8)
    ax.set_title(title)
    ax.set_xlabel("V1 (V)")
    ax.set_xlim(0, 1.8)
    ax.set_ylim(0, 1.8)
axes[0].set_ylabel("V2 (V)")
handles = [plt.Line2D([], [], color="tab:blue", label="I(C1) = 0"),
           plt.Line2D([], [], color="tab:red", label="I(C2) = 0"),
           plt.Rectangle((0, 0), 1, 1, color="#f2d7a0", label="|I(C2)| < 100 pA"),
           plt.Line2D([], [], marker="o", color="k", mfc="none", ls="", label="equilibrium")]
axes[1].legend(handles=handles, fontsize=7, loc="upper left")
fig.suptitle("bpf_core state space at tt (arrows: direction of the flow)", fontsize=9)
fig.tight_layout()
fig.savefig(OUT, dpi=80)
