#!/usr/bin/env python3
"""Measurements on ngspice output for the Incus benches.

Each bench deck writes its vectors with wrdata (wr_singlescale, wr_vecnames) into its
run folder; the bench's post step calls one of the commands below, which prints
figures as "name = value" lines for signoff. Anything missing, garbled or undecided
raises MeasureError and exits non-zero, so the run fails instead of passing.
"""

import argparse
import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# reading ngspice output

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no simulator output: {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    try:
        float(names[0])
        raise MeasureError(f"{path}: no header line of vector names")
    except ValueError:
        pass
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: nan or inf in the data")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name}; have {', '.join(sorted(table))}")
    return table[name]


# time-domain

def window(t, y, start, stop):
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 8:
        raise MeasureError(f"fewer than 8 samples between {start} and {stop} s")
    if t[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"run ends at {t[-1]} s, before {stop} s")
    return t[keep], y[keep]


def _fit(t, y, frequencies):
    basis = [np.ones_like(t)]
    for f in frequencies:
        basis += [np.cos(2 * math.pi * f * t), np.sin(2 * math.pi * f * t)]
    matrix = np.column_stack(basis)
    coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    residual = y - matrix @ coefficients
    return coefficients, float(np.dot(residual, residual))


def harmonics(t, y, f0, count=9):
    """Peak amplitudes of harmonics 1..count of f0, fitted by least squares."""
    coefficients, _ = _fit(t, y, [k * f0 for k in range(1, count + 1)])
    pairs = coefficients[1:].reshape(-1, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1]), float(coefficients[0])


def thd_pct(t, y, f0, count=9):
    amplitudes, _ = harmonics(t, y, f0, count)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return 100.0 * float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def tone_fit(t, y, guess=None):
    """Frequency, peak amplitude, phase (of a cosine, degrees) and offset of the strongest tone."""
    if guess is None:
        step = float(np.median(np.diff(t)))
        grid = np.arange(t[0], t[-1], step)
        uniform = np.interp(grid, t, y)
        spectrum = np.abs(np.fft.rfft((uniform - uniform.mean()) * np.hanning(len(grid))))
        peak = int(np.argmax(spectrum[1:])) + 1
        guess = peak / (grid[-1] - grid[0] + step)
    span = t[-1] - t[0]
    low, high = guess - 2.0 / span, guess + 2.0 / span
    for _ in range(60):
        a = low + (high - low) * 0.382
        b = low + (high - low) * 0.618
        if _fit(t, y, [a])[1] < _fit(t, y, [b])[1]:
            high = b
        else:
            low = a
    frequency = 0.5 * (low + high)
    coefficients, _ = _fit(t, y, [frequency])
    amplitude = float(np.hypot(coefficients[1], coefficients[2]))
    phase = math.degrees(math.atan2(-coefficients[2], coefficients[1]))
    return frequency, amplitude, phase, float(coefficients[0])


def t_valid(t, ok):
    """Time of the last entry into the valid band; the run length if it ends outside."""
    ok = np.asarray(ok, dtype=bool)
    if len(ok) != len(t) or len(t) < 2:
        raise MeasureError("valid flags and time differ in length")
    if not ok[-1]:
        return float(t[-1] - t[0])
    bad = np.nonzero(~ok)[0]
    if len(bad) == 0:
        return 0.0
    return float(t[bad[-1] + 1] - t[0])


# frequency-domain

def f0_q(freq, magnitude):
    """Centre frequency at the peak and Q from the -3 dB points, on a log axis."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError("the peak lies at the end of the sweep")
    x = np.log(freq[peak - 1:peak + 2])
    y = np.log(magnitude[peak - 1:peak + 2])
    curvature = y[0] - 2 * y[1] + y[2]
    shift = 0.5 * (y[0] - y[2]) / curvature if curvature != 0 else 0.0
    f0 = float(np.exp(x[1] + shift * (x[2] - x[1])))
    top = float(np.exp(y[1] - 0.25 * (y[0] - y[2]) * shift))
    level = top / math.sqrt(2)

    def crossing(indices):
        for i, j in zip(indices[:-1], indices[1:]):
            if magnitude[j] < level <= magnitude[i]:
                fraction = (math.log(level) - math.log(magnitude[i])) / (
                    math.log(magnitude[j]) - math.log(magnitude[i]))
                return float(np.exp(np.log(freq[i]) + fraction * (np.log(freq[j]) - np.log(freq[i]))))
        raise MeasureError("the sweep does not reach -3 dB on both sides")

    lower = crossing(list(range(peak, -1, -1)))
    upper = crossing(list(range(peak, len(freq))))
    return f0, f0 / (upper - lower), top


def noise_rms(freq, density, low, high):
    """rms of a spectral density (unit/rtHz) integrated from low to high Hz."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"sweep {freq[0]}..{freq[-1]} Hz does not cover {low}..{high} Hz")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    power = np.interp(grid, freq, density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))


def phase_margin(freq, gain):
    """Phase margin in degrees at the first unity crossing of a complex loop gain.

    The phase is unwrapped from the start of the sweep and taken against the nearest
    whole turn there, so a lag past -180 degrees gives a negative margin.
    """
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * round(phase[0] / 360.0)
    above = magnitude >= 1
    if not above[0]:
        raise MeasureError("loop gain is below unity at the start of the sweep")
    for i in range(len(freq) - 1):
        if above[i] and not above[i + 1]:
            fraction = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
            at = phase[i] + fraction * (phase[i + 1] - phase[i])
            return float(180.0 + at), float(freq[i] * (freq[i + 1] / freq[i]) ** fraction)
    raise MeasureError("loop gain never falls through unity in the sweep")


# figures

def worst(values, sense):
    """The worst of named values: the largest against a maximum, the smallest against a minimum."""
    if not values:
        raise MeasureError("nothing to pick from")
    if sense not in ("max", "min"):
        raise MeasureError(f"unknown sense {sense}")
    pick = max if sense == "max" else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


def full_wave_db(envelope, t, current):
    """Envelope against the mean of |i - mean(i)| of the current it was made from."""
    if not envelope > 0:
        raise MeasureError(f"non-positive envelope: {envelope}")
    deviation = float(np.trapezoid(np.abs(current - np.trapezoid(current, t) / (t[-1] - t[0])), t) / (t[-1] - t[0]))
    if not deviation > 0:
        raise MeasureError("the current has no ac part")
    return 20 * math.log10(envelope / deviation)


def equilibria(v1, v2, i1, i2, slow=100e-12, merge=2):
    """Points where both zero-current contours cross, on a grid (rows: v2 steps, columns: v1 steps).

    A grid cell holds an equilibrium when i1 changes sign among its four corners and i2
    either changes sign there too or stays below slow (a state held only by leakage, which
    C2 leaves by less than a millivolt a millisecond). Cells within merge steps of each
    other are one equilibrium, reported at their centre.
    """
    cells = []
    rows, cols = i1.shape
    for r in range(rows - 1):
        for c in range(cols - 1):
            a, b = i1[r:r + 2, c:c + 2], i2[r:r + 2, c:c + 2]
            crosses = a.min() <= 0 <= a.max() and a.max() > a.min()
            holds = (b.min() <= 0 <= b.max() and b.max() > b.min()) or np.abs(b).max() < slow
            if crosses and holds:
                cells.append((r, c))
    groups = []
    for cell in cells:
        near = [g for g in groups if any(max(abs(cell[0] - r), abs(cell[1] - c)) <= merge for r, c in g)]
        merged = [cell]
        for g in near:
            merged += g
            groups.remove(g)
        groups.append(merged)
    points = []
    for g in groups:
        points.append((float(np.mean([v1[r, c:c + 2].mean() for r, c in g])),
                       float(np.mean([v2[r:r + 2, c].mean() for r, c in g]))))
    return sorted(points)


def read_grid(path):
    """A two-dimensional dc sweep written by wrdata: v1, v2, i1, i2 as square grids."""
    table = read_table(path)
    names = list(table)
    if len(names) != 4:
        raise MeasureError(f"{path}: expected four columns, found {len(names)}")
    data = [table[name] for name in names]
    count = len(data[0])
    side = int(round(math.sqrt(count)))
    if side * side != count or side < 3:
        raise MeasureError(f"{path}: {count} points is not a square grid")
    grids = [column.reshape(side, side) for column in data]
    if not (np.all(np.diff(grids[0], axis=1) != 0) and np.all(np.diff(grids[1], axis=0) != 0)):
        raise MeasureError(f"{path}: the sweep is not a grid")
    return grids


def union(point_lists, distance):
    """Distinct points of several lists, those closer than distance taken as one."""
    kept = []
    for point in (p for points in point_lists for p in points):
        if all(math.hypot(point[0] - k[0], point[1] - k[1]) > distance for k in kept):
            kept.append(point)
    return sorted(kept)


def selectivity_db(e_pass, e_low, e_high, a_pass, a_stop):
    """Envelope selectivity per unit input; a non-positive envelope voids the figure."""
    for name, value in (("pass", e_pass), ("low", e_low), ("high", e_high)):
        if not value > 0:
            raise MeasureError(f"non-positive envelope at the {name} tone: {value}")
    gain_pass = 20 * math.log10(e_pass / a_pass)
    return min(gain_pass - 20 * math.log10(e / a_stop) for e in (e_low, e_high))


# commands for bench post steps

def _path(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return name if os.path.isabs(name) else os.path.join(folder, name)


def _say(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def command_thd(args):
    table = read_table(_path(args.file))
    t, y = window(column(table, "time"), column(table, args.vector), args.start,
                  args.start + args.periods / args.f0)
    _say(args.name, thd_pct(t, y, args.f0, args.harmonics))


def command_ac(args):
    table = read_table(_path(args.file))
    f0, q, top = f0_q(column(table, "frequency"), column(table, args.vector))
    _say("f0_hz", f0)
    _say("q", q)
    _say("peak_gain", top)


def block_shares(path):
    """Each block's share of the output noise power, from ngspice's per-device totals."""
    if not os.path.isfile(path):
        raise MeasureError(f"no noise contributions: {path}")
    power = {}
    total = None
    device = re.compile(r"^onoise_total\.(\w)\.([\w.#]+?) = (\S+)$")
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("onoise_total = "):
                total = float(line.split(" = ")[1]) ** 2
                continue
            match = device.match(line)
            if not match:
                continue
            kind, name, value = match.groups()
            parts = name.split(".")
            if kind == "m" and not parts[-1].startswith("msky130"):
                continue
            block = parts[1] if parts[0] == "xch" and len(parts) > 2 else "bench"
            power[block] = power.get(block, 0.0) + float(value) ** 2
    if not total or not power:
        raise MeasureError(f"{path}: no total or no device contributions")
    return {block: value / total for block, value in power.items()}


def command_noise(args):
    table = read_table(_path(args.file))
    rms = noise_rms(column(table, "frequency"), column(table, args.vector), args.low, args.high)
    _say(args.name, rms * args.scale)
    if args.parts:
        for block, share in sorted(block_shares(_path(args.parts)).items()):
            _say(f"{args.name}_{block.lstrip('x')}", rms * args.scale * math.sqrt(share))


def command_stab(args):
    failures = []
    for loop in args.loops:
        try:
            table = read_table(_path(f"{args.prefix}{loop}.dat"))
            gain = column(table, "re_t") + 1j * column(table, "im_t")
            margin, crossover = phase_margin(column(table, "frequency"), gain)
        except MeasureError as error:
            failures.append(f"loop {loop}: {error}")
            continue
        print(f"loop {loop}: crossover {crossover:.4g} Hz")
        _say(args.name, margin)
    if failures:
        raise MeasureError("; ".join(failures))


def command_startup(args):
    results = {}
    for name in args.runs:
        table = read_table(_path(f"{args.prefix}{name}.dat"))
        results[name] = t_valid(column(table, "time"), column(table, args.vector) > 0.5) * 1e3
        parts = [f"{key} {t_valid(column(table, 'time'), table[key] > 0.5) * 1e3:.3g}"
                 for key in table if key.startswith(args.vector + "_")]
        if parts:
            print(f"state {name}: last in band at ms, by criterion: {', '.join(parts)}")
    for name, value in results.items():
        print(f"state {name}: t_valid {value:.4g} ms")
        _say("t_valid_ms", value)
    states = [name for name in results if name not in args.extra]
    _say("n_valid", float(sum(results[name] <= args.limit_ms for name in states)))
    key, value = worst(results, "max")
    print(f"slowest: {key} at {value:.4g} ms")


def command_chan(args):
    table = read_table(_path(args.file))
    t, ienv = column(table, "time"), column(table, args.vector)
    means = []
    for span in args.windows:
        start, stop = (float(x) for x in span.split(":"))
        _, part = window(t, ienv, start, stop)
        means.append(float(np.mean(part)))
    idle, e1k, e250, e4k = means[0], means[1] - means[0], means[2] - means[0], means[3] - means[0]
    _say("idle_pa", idle * 1e12)
    _say("e1k_na", e1k * 1e9)
    _say("e250_na", e250 * 1e9)
    _say("e4k_na", e4k * 1e9)
    _say("sel_db", selectivity_db(e1k, e250, e4k, args.pass_rms, args.stop_rms))
    if args.current:
        start, stop = (float(x) for x in args.windows[1].split(":"))
        tc, ic = window(t, column(table, args.current), start, stop)
        _say("fw_db", full_wave_db(e1k, tc, ic))


def command_statespace(args):
    found = []
    for name in args.with_ope:
        v1, v2, i1, i2 = read_grid(_path(name))
        points = equilibria(v1, v2, i1, i2)
        for x, y in points:
            print(f"{name}: equilibrium at v1 {x:.3f} V, v2 {y:.3f} V")
        found.append(points)
        step = float(v1[0, 1] - v1[0, 0])
    both = union(found, 3 * abs(step))
    if args.without_ope:
        v1, v2, i1, i2 = read_grid(_path(args.without_ope))
        alone = equilibria(v1, v2, i1, i2)
        for x, y in alone:
            print(f"without ope: equilibrium at v1 {x:.3f} V, v2 {y:.3f} V")
        _say("n_equilibria_without_ope", float(len(alone)))
    _say("n_equilibria", float(len(both)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure")
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd")
    thd.add_argument("file")
    thd.add_argument("--vector", required=True)
    thd.add_argument("--f0", type=float, required=True)
    thd.add_argument("--start", type=float, required=True)
    thd.add_argument("--periods", type=int, default=10)
    thd.add_argument("--harmonics", type=int, default=9)
    thd.add_argument("--name", default="thd_pct")
    thd.set_defaults(run=command_thd)

    ac = commands.add_parser("ac")
    ac.add_argument("file")
    ac.add_argument("--vector", required=True)
    ac.set_defaults(run=command_ac)

    noise = commands.add_parser("noise")
    noise.add_argument("file")
    noise.add_argument("--vector", required=True)
    noise.add_argument("--low", type=float, default=700.0)
    noise.add_argument("--high", type=float, default=1400.0)
    noise.add_argument("--scale", type=float, default=1e6)
    noise.add_argument("--name", default="vn_uvrms")
    noise.add_argument("--parts", help="print all of the band's noise totals, for each block's share")
    noise.set_defaults(run=command_noise)

    stab = commands.add_parser("stab")
    stab.add_argument("--prefix", default="stab_")
    stab.add_argument("--loops", nargs="+", required=True)
    stab.add_argument("--name", default="pm_deg")
    stab.set_defaults(run=command_stab)

    startup = commands.add_parser("startup")
    startup.add_argument("--prefix", default="startup_")
    startup.add_argument("--runs", nargs="+", required=True)
    startup.add_argument("--vector", default="ok", help="1 where every node is in its valid band")
    startup.add_argument("--limit-ms", type=float, default=5.0)
    startup.add_argument("--extra", nargs="*", default=["ramp"], help="runs judged by time but not counted in n_valid")
    startup.set_defaults(run=command_startup)

    chan = commands.add_parser("chan")
    chan.add_argument("file")
    chan.add_argument("--vector", required=True)
    chan.add_argument("--windows", nargs=4, required=True, help="start:stop for idle, 1k, 250, 4k")
    chan.add_argument("--pass-rms", type=float, default=2.5e-3)
    chan.add_argument("--stop-rms", type=float, default=10e-3)
    chan.add_argument("--current", help="the core output current: fw_db against its mean |i - mean(i)| at 1 kHz")
    chan.set_defaults(run=command_chan)

    space = commands.add_parser("statespace")
    space.add_argument("--with-ope", nargs="+", required=True, help="grids with ope in, one a sweep direction")
    space.add_argument("--without-ope", help="the grid without ope, printed for reference")
    space.set_defaults(run=command_statespace)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
