#!/usr/bin/env python3
"""Writes the plot test cases in this folder (run from anywhere; output is committed)."""

import math
import os

import numpy as np

here = os.path.dirname(os.path.abspath(__file__))


def path(*parts):
    name = os.path.join(here, *parts)
    os.makedirs(os.path.dirname(name), exist_ok=True)
    return name


def write(name, header, columns):
    with open(name, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# band-pass magnitude at three corners: f0 1000, 900 and 1150 Hz, Q 1.4, peak 1.2 uA/V
f = np.logspace(math.log10(50), math.log10(20e3), 27)
for corner, f0 in (("tt", 1000.0), ("ss_cold", 900.0), ("ff_hot", 1150.0)):
    s = 1j * f / f0
    h = 1.2e-6 * (s / 1.4) / (s * s + s / 1.4 + 1)
    write(path("bpf_ac", corner, "bpf_ac.dat"), ["frequency", "mag"], [f, np.abs(h)])

# input-referred density 1 uV/rtHz at 1 kHz falling as 1/sqrt(f), 500 Hz to 2 kHz
f = np.logspace(math.log10(500), math.log10(2000), 13)
write(path("noise", "noise.dat"), ["frequency", "inoise_spectrum"], [f, 1e-6 * np.sqrt(1000 / f)])
# per-device totals as ngspice prints them: a core device, a bias device, a bench resistor
parts = [
    ("inoise_total", 3e-5),
    ("onoise_total", 5e-6),
    ("onoise_total.m.xch.xcore.xm1.msky130_fd_pr__nfet_01v8", 4e-6),
    ("onoise_total.m.xch.xcore.xm1.msky130_fd_pr__nfet_01v8.id", 3.9e-6),
    ("onoise_total.m.xch.xbias.xo1.msky130_fd_pr__pfet_01v8", 2.8e-6),
    ("onoise_total.r.xmic.rmic", 1e-6),
]
with open(path("noise", "noise_parts.txt"), "w") as handle:
    for name, value in parts:
        handle.write(f"{name} = {value:.6e}\n")

# start-up: eleven runs settling from 0 to 34 nA and from 1 uA to 0, 0 to 10 ms in 0.5 ms steps
t = np.linspace(0, 10e-3, 21)
for k, name in enumerate([str(n) for n in range(1, 11)] + ["ramp"]):
    tau = 0.5e-3 + 0.2e-3 * k
    write(path("startup", f"startup_wave_{name}.dat"), ["time", "iout", "ienv"],
          [t, 34e-9 * (1 - np.exp(-t / tau)), 1e-6 * np.exp(-t / tau)])
with open(path("startup", "run.log"), "w") as handle:
    handle.write("valid_iout_na = 34.03\nvalid_ienv_pa = -8.76\n")

# garbled files, each put in place of one good file by the tests
with open(path("garbled", "not_a_number.dat"), "w") as handle:
    handle.write("frequency mag\n500 1e-6\n600 x.5e-6\n700 1.1e-6\n")
write(path("garbled", "no_mag.dat"), ["frequency", "phase"], [f, np.zeros_like(f)])
write(path("garbled", "no_spectrum.dat"), ["frequency", "onoise_spectrum"], [f, np.full_like(f, 1e-6)])
with open(path("garbled", "noise_parts_bad_total.txt"), "w") as handle:
    handle.write("onoise_total = 5.0e-6x\nonoise_total.r.xmic.rmic = 1.0e-6\n")
with open(path("garbled", "noise_parts_cut.txt"), "w") as handle:
    handle.write("onoise_total.m.xch.xcore.xm1.msky130_fd_pr__nfet_01v8 = 4e-6\n")
t = np.linspace(0, 6e-3, 13)
write(path("garbled", "startup_short.dat"), ["time", "iout", "ienv"], [t, np.full_like(t, 34e-9), np.zeros_like(t)])
write(path("garbled", "startup_no_ienv.dat"), ["time", "iout"], [t * 10 / 6, np.full_like(t, 34e-9)])
with open(path("garbled", "run_no_valid.log"), "w") as handle:
    handle.write("valid_iout_na = 34.03\nNote: Simulation executed from .control section\n")
