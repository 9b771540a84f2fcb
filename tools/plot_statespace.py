"""Draw the bpf_core state space (zero-current contours and flow) without and with ope.

Reads the two wrdata files of the statespace bench (columns: v1, v2, v1, i1, v1, i2)
and writes a small PNG.  Usage:
    python3 tools/plot_statespace.py [RUN_DIR] [OUT_PNG]
"""
import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUN = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/incus.sim.statespace/spec/statespace/tt"
OUT = sys.argv[2] if len(sys.argv) > 2 else "docs/statespace.png"
LEAK = 100e-12  # below this C2 (150 pF) drifts under 0.7 mV/ms: held by leakage


def load(name):
    a = np.loadtxt(f"{RUN}/statespace_{name}.txt")
    n = int(round(np.sqrt(len(a))))
    v1 = a[:, 0].reshape(n, n)  # rows: v2 steps, columns: v1 steps
    v2 = a[:, 1].reshape(n, n)
    i1 = a[:, 3].reshape(n, n)
    i2 = a[:, 5].reshape(n, n)
    return v1, v2, i1, i2


def squash(i):
    # signed log compression for the arrows: 1 pA -> 0, 1 uA -> 6
    return np.sign(i) * np.log10(1.0 + np.abs(i) / 1e-12)


def equilibria(v1, v2, i1, i2):
    # valid: the grid cell where both currents change sign (v2 below 1 V);
    # false: where i1 changes sign while |i2| is at leakage level (v2 above 1 V)
    n = v1.shape[0]
    valid, false = None, None
    for r in range(n - 1):
        for c in range(n - 1):
            a1, a2 = i1[r:r + 2, c:c + 2], i2[r:r + 2, c:c + 2]
            x, y = v1[r, c:c + 2].mean(), v2[r:r + 2, c].mean()
            s1 = a1.min() < 0 < a1.max()
            if s1 and a2.min() < 0 < a2.max() and y < 1.0 and valid is None:
                valid = (x, y)
            if s1 and y >= 1.0 and np.abs(a2).max() < LEAK:
                if false is None or np.abs(a2).max() < false[2]:
                    false = (x, y, np.abs(a2).max())
    return valid, false


fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.9), dpi=80, sharey=True)
for ax, name, title in zip(axes, ("noope", "ope"), ("without ope", "with ope")):
    v1, v2, i1, i2 = load(name)
    slow = np.abs(i2) < LEAK
    ax.contourf(v1, v2, slow.astype(float), levels=[0.5, 1.5], colors=["#f3d9a6"])
    ax.contour(v1, v2, i1, levels=[0.0], colors="tab:blue", linewidths=1.4)
    ax.contour(v1, v2, i2, levels=[0.0], colors="tab:red", linewidths=1.4)
    s = slice(None, None, 2)
    u, w = squash(i1), squash(i2)
    norm = np.hypot(u, w) + 1e-9
    ax.quiver(v1[s, s], v2[s, s], (u / norm)[s, s], (w / norm)[s, s], color="0.45",
              scale=32, width=0.004, headwidth=4)
    valid, false = equilibria(v1, v2, i1, i2)
    try:  # the free copy's operating point, when the bench wrote it
        op = np.atleast_2d(np.loadtxt(f"{RUN}/statespace_valid.txt"))
        valid = (op[0, 1], op[0, 3])
    except OSError:
        pass
    if valid:
        ax.plot(*valid, "o", ms=8, mfc="none", mec="k", mew=1.6)
        ax.annotate("valid", valid, xytext=(8, -14), textcoords="offset points")
    if false:
        ax.plot(false[0], false[1], "x", ms=9, mec="k", mew=2)
        ax.annotate("false: held by leakage", false[:2], xytext=(-40, 10),
                    textcoords="offset points", fontsize=8)
    print(f"{name}: valid cell {valid}; false cell {false}")
    ax.set_title(title)
    ax.set_xlabel("V1 (V)")
    ax.set_xlim(0, 1.8)
    ax.set_ylim(0, 1.8)
axes[0].set_ylabel("V2 (V)")
axes[1].plot([], [], color="tab:blue", label="I(C1) = 0")
axes[1].plot([], [], color="tab:red", label="I(C2) = 0")
axes[1].fill_between([], [], color="#f3d9a6", label="|I(C2)| < 100 pA")
axes[1].legend(loc="upper right", fontsize=8)
CORNER = RUN.rstrip("/").split("/")[-1]
fig.suptitle(f"bpf_core state space at {CORNER} (arrows: direction of the flow)", fontsize=10)
fig.tight_layout()
fig.savefig(OUT)
print("wrote", OUT)
