#!/usr/bin/env python3
"""Fit the channel model from block simulations at one corner and judge it.

Run by signoff as the command of bench `model`, from the project root, with the corner in
SIGNOFF_* and the leaf cells (the extracted core) in $SIGNOFF_NETLIST. Prints env_dev_db and
f0_err_pct, writes model.json into $SIGNOFF_DIR, and exits non-zero when a simulation, a
parse or a fit fails.
"""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import measure  # noqa: E402
from incus_model import Bandpass, Channel, Lowpass, Ota, Rectifier, thermal_voltage  # noqa: E402

NOMINAL_CODE = 9
NOISE_CODES = (0, 9, 15)
CORE_LEVELS = ((2e-9, 7e-3, 15e-3), (20e-9, 22e-3, 30e-3))    # amplitude, window
FWR_AMPLITUDES = (0.0, 0.1e-9, 0.25e-9, 0.6e-9, 1.5e-9, 5e-9, 20e-9)
FWR_STEP = 12e-3
LPF_LEVELS = tuple(np.geomspace(10e-12, 30e-9, 12))
LPF_STEP = 4e-3
ENVELOPE_WINDOWS = ((0.1e-3, 10e-3, 20e-3), (1e-3, 27e-3, 35e-3), (10e-3, 42e-3, 50e-3))
ENVELOPE_LEVELS = np.geomspace(0.1e-3, 10e-3, 41)


class ModelError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    return {name[8:].lower(): os.environ[name] for name in names}


# decks

def expand(path, seen=()):
    """The file's text with the project's own .include lines inlined."""
    full = os.path.join(ROOT, path)
    if full in seen:
        raise ModelError(f"include loop at {path}")
    lines = []
    for line in open(full):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            lines.append(expand(match.group(1), seen + (full,)))
        else:
            lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def write_deck(env, name, source, tokens=None):
    text = expand(source)
    for token, value in (tokens or {}).items():
        text = text.replace(f"@{token}@", value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise ModelError(f"{name}: {', '.join(left)} left in the deck")
    title, rest = text.split("\n", 1)
    path = os.path.join(env["dir"], f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([title, f".include {env['header']}", f".include {env['netlist']}", rest]) + "\n")
    return path


def run(env, name):
    log = os.path.join(env["dir"], f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=env["dir"], stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = open(log).read()
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) and "sparse" not in line.lower()]
    if result.returncode != 0 or errors:
        raise ModelError(f"{name}: ngspice failed ({result.returncode}): {' | '.join(errors[:3])}; see {log}")
    return text


def figures(text, names, deck):
    """Values printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ModelError(f"{deck}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelError(f"{deck}: {name} is not a number: {found[0]}")
        if not math.isfinite(values[name]):
            raise ModelError(f"{deck}: {name} is {found[0]}")
    return values


def table(env, name):
    try:
        return measure.read_table(os.path.join(env["dir"], name))
    except measure.MeasureError as error:
        raise ModelError(str(error))


# the core's netlist

def core_devices(netlist):
    """Transistors of bpf_core as (name, [d, g, s, b], params), net names in lower case."""
    text = open(netlist).read()
    match = re.search(r"^\.subckt\s+bpf_core\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise ModelError("no bpf_core in the netlist")
    body = re.sub(r"\n\+", " ", match.group(1))
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and "fet" in fields[5]:
            params = dict(f.lower().split("=", 1) for f in fields[6:] if "=" in f)
            devices.append((fields[0].lower(), [n.lower() for n in fields[1:5]], fields[5], params))
    return devices


def select(devices, gate, channel):
    """Devices with this gate whose drain and source are the two nets of channel."""
    found = [d for d in devices if d[1][1] == gate and {d[1][0], d[1][2]} == set(channel)]
    if not found:
        raise ModelError(f"no device with gate {gate} between {channel[0]} and {channel[1]}")
    return found


def current_sum(name, devices):
    terms = " + ".join(f"abs(@m.xcore.{d[0]}.m{d[2]}[id])" for d in devices)
    return f'let {name} = {terms}\necho "{name} = $&{name}"'


# blocks

def core_block(env, devices):
    groups = {
        "i_coupling_1": select(devices, "gc1", ("v1", "v1c")),
        "i_coupling_2": select(devices, "v1", ("vdd", "v2")),
        "i_damping": [d for d in devices if d[1][1] == "vcnc" and "v1" in (d[1][0], d[1][2])],
    }
    if not groups["i_damping"]:
        raise ModelError("no damping cascode on v1")
    junctions = [line for line in open(os.path.join(ROOT, "cells", "incus_channel.spice"))
                 if line.lower().startswith("xdw_")]
    junctions = "\n".join(j.replace(" OPE_B ", " v2 ").rstrip() for j in junctions)
    write_deck(env, "core", "model/decks/core.sp", {
        "CURRENTS": "\n".join(current_sum(k, v) for k, v in groups.items()),
        "JUNCTIONS": junctions})
    text = run(env, "core")
    values = figures(text, ["op_v1", "op_v2", "op_v1c", "op_iout", "op_iin", "c1", "c2", *groups], "core")
    ac = table(env, "core_ac.dat")
    f0, q, peak = measure.f0_q(measure.column(ac, "frequency"), measure.column(ac, "gain"))
    noise = table(env, "core_noise.dat")
    tran = table(env, "core_tran.dat")
    t, iout = measure.column(tran, "time"), measure.column(tran, "iout")
    levels = []
    for amplitude, start, stop in CORE_LEVELS:
        tw, yw = measure.window(t, iout, start, stop)
        levels.append((amplitude, measure.harmonics(tw, yw, 1e3, 1)[0][0] / amplitude))
    values.update(block_f0=f0, block_q=q, gain_peak=peak, levels=levels,
                  noise=list(zip(measure.column(noise, "frequency"), measure.column(noise, "density"))),
                  sizes={k: groups[k][0][3] for k in ("i_coupling_1", "i_coupling_2")})
    return values


def device_block(env, core, u_t):
    """Slope factor of each coupling device at its own current and drain voltage."""
    vds = {"i_coupling_1": core["op_v1"] - core["op_v1c"],
           "i_coupling_2": float(env["vdd"]) - core["op_v2"]}
    lines, sweeps = [], []
    for index, (name, params) in enumerate(core["sizes"].items()):
        sizes = " ".join(f"{k}={params[k]}" for k in ("w", "l", "ad", "as", "pd", "ps") if k in params)
        lines += [f"vg{index} g{index} 0 0.3", f"vd{index} d{index} 0 {vds[name]:.4f}",
                  f"xm{index} d{index} g{index} 0 0 sky130_fd_pr__nfet_01v8 {sizes}"]
        sweeps += [f"dc vg{index} 0.05 0.7 1m", f"let id = -i(vd{index})", f"wrdata device_{index}.dat id",
                   "destroy $curplot"]
    write_deck(env, "device", "model/decks/device.sp",
               {"DEVICES": "\n".join(lines), "SWEEPS": "\n".join(sweeps)})
    run(env, "device")
    slopes = []
    for index, name in enumerate(core["sizes"]):
        sweep = table(env, f"device_{index}.dat")
        fingers = core["fingers"][name]
        slopes.append(fit.slope_factor(measure.column(sweep, "v-sweep"), measure.column(sweep, "id"),
                                       core[name] / fingers, u_t))
    return slopes


def ota_block(env):
    vdd = float(env["vdd"])
    blocks = []
    for code in range(16):
        bits = [(code >> k) & 1 for k in range(4)]
        blocks += [f"alter vg{k} dc = {bits[k] * vdd}" for k in range(4)]
        blocks += ["op", "let tail = i(vmota)", f'echo "tail_{code} = $&tail"']
        if code in NOISE_CODES:
            blocks += ["let hold = v(cin)", "alter vhold dc = $&hold",
                       "tran 10u 16m 0 20u", "let iout = i(vhold)", "let vd_in = v(vdn)",
                       "linearize iout vd_in", f"wrdata ota_dc_{code}.dat iout vd_in",
                       "noise v(sense) vd dec 50 100 10k 1", "setplot previous",
                       "let density = inoise_spectrum", f"wrdata ota_noise_{code}.dat density",
                       "setplot const"]
    write_deck(env, "ota", "model/decks/ota.sp", {"CODES": "\n".join(blocks)})
    text = run(env, "ota")
    values = figures(text, [f"tail_{c}" for c in range(16)], "ota")
    ranges, noise = {}, {}
    for code in NOISE_CODES:
        dc = table(env, f"ota_dc_{code}.dat")
        ranges[code] = fit.tanh_range(measure.column(dc, "vd_in"), measure.column(dc, "iout"),
                                      values[f"tail_{code}"])
        density = table(env, f"ota_noise_{code}.dat")
        noise[code] = list(zip(measure.column(density, "frequency"), measure.column(density, "density")))
    unit, misfit = fit.tail_unit(range(16), [values[f"tail_{c}"] for c in range(16)])
    network = table(env, "ota_network.dat")
    return dict(values, ranges=ranges, noise=noise, tail_unit=unit, tail_misfit=misfit,
                network=list(zip(measure.column(network, "frequency"), measure.column(network, "network"))))


def fwr_block(env):
    points = []
    for index, amplitude in enumerate(FWR_AMPLITUDES):
        points += [f"{index * FWR_STEP}", f"{amplitude}", f"{(index + 1) * FWR_STEP - 1e-6}", f"{amplitude}"]
    stop = len(FWR_AMPLITUDES) * FWR_STEP
    write_deck(env, "fwr", "model/decks/fwr.sp", {"STEPS": ", ".join(points), "STOP": f"{stop}"})
    text = run(env, "fwr")
    values = figures(text, ["op_fwr", "op_env"], "fwr")
    tran = table(env, "fwr_tran.dat")
    t = measure.column(tran, "time")
    positive, negative, lags, envelope = [], [], [], []
    for index in range(len(FWR_AMPLITUDES)):
        start, stop = index * FWR_STEP + 4e-3, (index + 1) * FWR_STEP - 1e-6
        tw, rectified = measure.window(t, measure.column(tran, "ifwr"), start, stop)
        high, low, lag = fit.split_means(tw, rectified, 1e3)
        positive.append(high)
        negative.append(low)
        lags.append(lag)
        envelope.append(float(np.mean(measure.window(t, measure.column(tran, "ienv"), start, stop)[1])))
    values.update(rectifier=fit.rectifier(FWR_AMPLITUDES, positive, negative),
                  positive=positive, negative=negative, lags=lags, envelope=envelope)
    density = table(env, "fwr_noise.dat")
    values["noise"] = list(zip(measure.column(density, "frequency"), measure.column(density, "density")))
    return values


def lpf_block(env):
    points = []
    for index, level in enumerate(LPF_LEVELS):
        points += [f"{index * LPF_STEP:.6g}", f"{level:.4g}", f"{(index + 1) * LPF_STEP - 1e-6:.6g}", f"{level:.4g}"]
    write_deck(env, "lpf", "model/decks/lpf.sp",
               {"STEPS": " ".join(points), "STOP": f"{len(LPF_LEVELS) * LPF_STEP:.6g}"})
    run(env, "lpf")
    ac = table(env, "lpf_ac.dat")
    steps = table(env, "lpf_steps.dat")
    t = measure.column(steps, "time")
    inputs, outputs = [], []
    for index in range(len(LPF_LEVELS)):
        start, stop = (index + 1) * LPF_STEP - 1.5e-3, (index + 1) * LPF_STEP - 0.1e-3
        inputs.append(float(np.mean(measure.window(t, measure.column(steps, "iin"), start, stop)[1])))
        outputs.append(float(np.mean(measure.window(t, measure.column(steps, "ienv"), start, stop)[1])))
    gain, exponent, offset = fit.power_law(inputs, outputs)
    f_c = fit.corner_frequency(measure.column(ac, "frequency"), measure.column(ac, "gain"))
    return dict(gain=gain, exponent=exponent, offset=offset, f_c=f_c)


def channel_f0(env):
    write_deck(env, "bpf_ac", "benches/bpf_ac.sp")
    run(env, "bpf_ac")
    ac = table(env, "bpf_ac.dat")
    f0, q, _ = measure.f0_q(measure.column(ac, "frequency"), measure.column(ac, "mag"))
    return f0, q


def channel_envelope(env):
    write_deck(env, "envelope", "model/decks/envelope.sp")
    run(env, "envelope")
    data = table(env, "envelope.dat")
    t, ienv = measure.column(data, "time"), measure.column(data, "ienv")
    return [(level, float(np.mean(measure.window(t, ienv, start, stop)[1])))
            for level, start, stop in ENVELOPE_WINDOWS]


# the model

def build(env):
    u_t = thermal_voltage(float(env["temp"]))
    devices = core_devices(env["netlist"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {"core": pool.submit(core_block, env, devices), "ota": pool.submit(ota_block, env),
                "fwr": pool.submit(fwr_block, env), "lpf": pool.submit(lpf_block, env),
                "chan_f0": pool.submit(channel_f0, env)}
        if env["corner"] == "tt":
            jobs["chan_env"] = pool.submit(channel_envelope, env)
        results = {name: job.result() for name, job in jobs.items()}

    core = results["core"]
    core["fingers"] = {"i_coupling_1": len(select(devices, "gc1", ("v1", "v1c"))),
                       "i_coupling_2": len(select(devices, "v1", ("vdd", "v2")))}
    n_1, n_2 = device_block(env, core, u_t)
    compression = fit.compression_current(*core["levels"])

    ota = results["ota"]
    i_tail, v_lin, _ = ota["ranges"][NOMINAL_CODE]
    model = Channel(
        ota=Ota(tail_unit=ota["tail_unit"], v_lin=v_lin, network=ota["network"], noise_density=ota["noise"]),
        bandpass=Bandpass(i_coupling_1=core["i_coupling_1"], i_coupling_2=core["i_coupling_2"],
                          i_damping=core["i_damping"], slope_n=math.sqrt(n_1 * n_2), c1=core["c1"],
                          c2=core["c2"], u_t=u_t, gain_peak=core["gain_peak"],
                          compression_current=compression, input_bias=core["op_iin"]),
        rectifier=Rectifier(**results["fwr"]["rectifier"]),
        lowpass=Lowpass(**results["lpf"]),
        code=NOMINAL_CODE, core_noise=core["noise"], envelope_noise=results["fwr"]["noise"])
    return model, results, dict(n_1=n_1, n_2=n_2, i_tail_fit=i_tail, ota_offset=ota["ranges"][NOMINAL_CODE][2])


def main():
    try:
        env = environment()
        model, results, extra = build(env)
        chan_f0, chan_q = results["chan_f0"]
        env_dev_db = model.envelope_deviation_db(ENVELOPE_LEVELS)
        f0_err_pct = abs(model.bandpass.f0 / chan_f0 - 1) * 100
        core, ota = results["core"], results["ota"]
        rectifier = model.rectifier
        said = {
            "env_dev_db": env_dev_db, "f0_err_pct": f0_err_pct,
            "model_f0_hz": model.bandpass.f0, "chan_f0_hz": chan_f0, "block_f0_hz": core["block_f0"],
            "model_q": model.bandpass.q, "chan_q": chan_q, "block_q": core["block_q"],
            "slope_n": model.bandpass.slope_n, "c1_pf": core["c1"] * 1e12, "c2_pf": core["c2"] * 1e12,
            "i0_na": model.bandpass.i0 * 1e9, "i_damping_na": core["i_damping"] * 1e9,
            "gm_ua_v": model.ota.gm(NOMINAL_CODE) * 1e6, "v_lin_mv": model.ota.v_lin * 1e3,
            "tail_unit_na": ota["tail_unit"] * 1e9, "tail_misfit_pct": ota["tail_misfit"] * 100,
            "compression_na": model.bandpass.compression_current * 1e9,
            "rect_gain_pos": rectifier.gain_positive, "rect_gain_neg": rectifier.gain_negative,
            "rect_offset_pa": rectifier.offset * 1e12, "rect_dead_zone_pa": rectifier.dead_zone * 1e12,
            "rect_idle_pa": rectifier.idle * 1e12, "lpf_gain": model.lowpass.gain,
            "lpf_exponent": model.lowpass.exponent, "lpf_offset_pa": model.lowpass.offset * 1e12,
            "lpf_fc_hz": model.lowpass.f_c, "i_in_na": model.bandpass.input_bias * 1e9,
            "tail_fit_na": extra["i_tail_fit"] * 1e9,
            "model_vn_uvrms": model.noise_rms() * 1e6,
            "env_1mv_na": model.envelope(1e-3) * 1e9,
        }
        record = dict(corner=env["corner"], model=model.parameters(), figures=said,
                      fwr={k: results["fwr"][k] for k in ("positive", "negative", "lags", "envelope")})
        record["fwr"]["amplitudes"] = FWR_AMPLITUDES
        if "chan_env" in results:
            record["chan_envelope"] = results["chan_env"]
            for level, measured in results["chan_env"]:
                label = f"{level * 1e3:g}".replace(".", "p")
                if measured <= 0:
                    raise ModelError(f"channel envelope at {level * 1e3:g} mV is {measured:.3g} A")
                said[f"chan_env_{label}mv_pa"] = measured * 1e12
                said[f"model_env_{label}mv_pa"] = model.envelope(level) * 1e12
                said[f"env_diff_{label}mv_db"] = 20 * math.log10(model.envelope(level) / measured)
        with open(os.path.join(env["dir"], "model.json"), "w") as handle:
            json.dump(record, handle, indent=1, default=float)
    except (ModelError, fit.FitError, measure.MeasureError, ValueError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in said.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} is not finite: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
