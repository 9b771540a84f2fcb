#!/usr/bin/env python3
"""Writes the measurement test cases in this folder (run from anywhere; output is committed)."""

import math
import os

import numpy as np

here = os.path.dirname(os.path.abspath(__file__))


def write(name, header, columns):
    with open(os.path.join(here, name), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# tone: 35 nA + 3 nA at 1 kHz, 1% second and 0.5% third harmonic, uneven time steps
rng = np.random.default_rng(7)
t = np.cumsum(rng.uniform(2e-6, 8e-6, 6000))
t = t[t < 25e-3]
y = 35e-9 + 3e-9 * np.cos(2 * math.pi * 1000 * t + 0.3)
y += 0.03e-9 * np.cos(2 * math.pi * 2000 * t + 1.1) + 0.015e-9 * np.cos(2 * math.pi * 3000 * t - 0.4)
write("tone.dat", ["time", "i(vout)"], [t, y])

# band-pass magnitude: f0 = 975 Hz, Q = 1.4, peak gain 1.4
f = np.logspace(1, 5, 401)
s = 1j * f / 975.0
h = 1.4 * (s / 1.4) / (s * s + s / 1.4 + 1)
write("bandpass.dat", ["frequency", "mag"], [f, np.abs(h)])

# white noise density of 1 uV/rtHz from 100 Hz to 10 kHz
f = np.logspace(2, 4, 201)
write("noise.dat", ["frequency", "inoise"], [f, np.full_like(f, 1e-6)])

# loop gain 1000 / ((1 + s/10)(1 + s/1e5)), complex parts
f = np.logspace(0, 8, 801)
g = 1000 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e5))
write("loop.dat", ["frequency", "re_main", "im_main"], [f, g.real, g.imag])

# three-pole loop gain 1000 / (1 + s/10)^3: crosses unity past -180 degrees
g = 1000 / (1 + 1j * f / 10) ** 3
write("loop3.dat", ["frequency", "re_main", "im_main"], [f, g.real, g.imag])

# start-up: valid from 3.2 ms on, after a glitch at 2.9 ms
t = np.linspace(0, 10e-3, 1001)
ok = ((t >= 2.5e-3) & ~((t > 2.85e-3) & (t < 3.2e-3))).astype(float)
write("startup_a.dat", ["time", "ok"], [t, ok])
# never valid at the end
ok = ((t > 1e-3) & (t < 9e-3)).astype(float)
write("startup_b.dat", ["time", "ok"], [t, ok])

# per-device noise totals as ngspice prints them: three core devices, a bias device, a bench resistor
parts = [
    ("onoise_total", 5e-6),
    ("onoise_total.m.xch.xcore.xm1.msky130_fd_pr__nfet_01v8", 3e-6),
    ("onoise_total.m.xch.xcore.xm1.msky130_fd_pr__nfet_01v8.id", 2.9e-6),
    ("onoise_total.m.xch.xcore.xm2.msky130_fd_pr__nfet_01v8", 2e-6),
    ("onoise_total.m.xch.xbias.xo1.msky130_fd_pr__pfet_01v8", 3e-6),
    ("onoise_total.r.xmic.rmic", 1e-6),
]
with open(os.path.join(here, "noise_parts.txt"), "w") as handle:
    for name, value in parts:
        handle.write(f"{name} = {value:.6e}\n")

# state-space grids (rows: v2 steps, columns: v1 steps, 0 to 1.8 V by 50 mV), wrdata columns v1 v2 i1 i2
v = np.arange(0, 1.8001, 0.05)
g1, g2 = np.meshgrid(v, v)


def grid(name, i1, i2):
    write(name, ["v-sweep", "v(v2)", "i1", "i2"], [g1.ravel(), g2.ravel(), i1.ravel(), i2.ravel()])


# one crossing at (0.82, 0.47)
grid("space_one.dat", 1e-9 * (0.82 - g1), 1e-9 * (g1 - g2 - 0.35))
# two crossings: (0.52, 0.17) and (0.82, 0.47)
grid("space_two.dat", 1e-9 * (0.82 - g1) * (g1 - 0.52) / 0.1, 1e-9 * (g1 - g2 - 0.35))
# a crossing and a state held by leakage: i1 = 0 at v1 = 0.52, |i2| at 20 pA where v2 > 1 V
i2 = np.where((g2 > 1.0) & (g1 < 0.8), 2e-11, 1e-9 * (g1 - g2 - 0.35))
grid("space_leak.dat", 1e-9 * (0.82 - g1) * (g1 - 0.52) / 0.1, i2)

# channel: envelope ienv and core output iout; 1 kHz tone of 4 nA peak on 35 nA from 20 to 40 ms
t = np.arange(0, 40.0001e-3, 20e-6)
iout = 35e-9 + 4e-9 * np.sin(2 * math.pi * 1000 * t) * (t >= 20e-3)
full = 2 / math.pi * 4e-9
ienv = 1e-12 + full * (t >= 20e-3)
write("chan_full.dat", ["time", "ienv", "iout"], [t, ienv, iout])
write("chan_half.dat", ["time", "ienv", "iout"], [t, 1e-12 + 0.5 * full * (t >= 20e-3), iout])

# garbled outputs
with open(os.path.join(here, "garbled.dat"), "w") as handle:
    handle.write("time i(vout)\n0.0 1.0\n1e-6 2.0\n2e-6 x.5\n3e-6 4.0\n")
with open(os.path.join(here, "ragged.dat"), "w") as handle:
    handle.write("time i(vout)\n0.0 1.0\n1e-6 2.0\n2e-6\n3e-6 4.0\n")
with open(os.path.join(here, "headless.dat"), "w") as handle:
    handle.write("0.0 1.0\n1e-6 2.0\n2e-6 3.0\n3e-6 4.0\n")
with open(os.path.join(here, "nan.dat"), "w") as handle:
    handle.write("time i(vout)\n0.0 1.0\n1e-6 nan\n2e-6 3.0\n3e-6 4.0\n")
