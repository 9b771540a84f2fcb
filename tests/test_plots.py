import os
import shutil
import struct
import subprocess
import sys

import pytest

root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
cases = os.path.join(root, "tests", "cases", "plots")
garbled = os.path.join(cases, "garbled")

# script and the case folder that stands in for its run folder
plots = {
    "bpf_response": ("plot_bpf_response.py", "bpf_ac"),
    "noise_density": ("plot_noise_density.py", "noise"),
    "startup": ("plot_startup.py", "startup"),
}


def run(plot, tmp_path):
    script, folder = plots[plot]
    shutil.copytree(os.path.join(cases, folder), tmp_path / "run")
    out = tmp_path / "out.png"
    env = dict(os.environ, MPLCONFIGDIR=str(tmp_path / "mpl"))

    def go():
        return subprocess.run([sys.executable, os.path.join(root, "tools", script), str(tmp_path / "run"), str(out)],
                              capture_output=True, text=True, env=env, timeout=120)
    return tmp_path / "run", out, go


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


# good cases

@pytest.mark.parametrize("plot", sorted(plots))
def test_writes_a_small_png(plot, tmp_path):
    _, out, go = run(plot, tmp_path)
    result = go()
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (640, 400)
    assert os.path.getsize(out) < 100e3


def test_bpf_response_reads_f0_of_each_corner(tmp_path):
    _, _, go = run("bpf_response", tmp_path)
    lines = go().stdout.splitlines()
    for corner, f0 in (("tt", 1000), ("ss_cold", 900), ("ff_hot", 1150)):
        line = next(line for line in lines if line.startswith(corner + ":"))
        assert float(line.split()[2]) == pytest.approx(f0, rel=0.01)


def test_noise_density_reads_the_spot_density(tmp_path):
    _, _, go = run("noise_density", tmp_path)
    first = go().stdout.splitlines()[0]
    assert first.startswith("density at 1000 Hz: 1 uV/rtHz")


# missing files

missing = [
    ("bpf_response", "ff_hot/bpf_ac.dat"),
    ("noise_density", "noise.dat"),
    ("noise_density", "noise_parts.txt"),
    ("startup", "startup_wave_7.dat"),
    ("startup", "startup_wave_ramp.dat"),
    ("startup", "run.log"),
]


@pytest.mark.parametrize("plot, name", missing)
def test_fails_on_a_missing_file(plot, name, tmp_path):
    folder, out, go = run(plot, tmp_path)
    os.remove(folder / name)
    result = go()
    assert result.returncode != 0
    assert os.path.basename(name) in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_fails_on_a_missing_run_folder(tmp_path):
    folder, out, go = run("bpf_response", tmp_path)
    shutil.rmtree(folder)
    result = go()
    assert result.returncode != 0
    assert "bpf_ac.dat" in result.stderr
    assert not out.exists()


# garbled files and missing vectors

broken = [
    ("bpf_response", "ss_cold/bpf_ac.dat", "not_a_number.dat", "not a number"),
    ("bpf_response", "tt/bpf_ac.dat", "no_mag.dat", "no vector mag"),
    ("noise_density", "noise.dat", "not_a_number.dat", "not a number"),
    ("noise_density", "noise.dat", "no_spectrum.dat", "no vector inoise_spectrum"),
    ("noise_density", "noise_parts.txt", "noise_parts_bad_total.txt", "noise_parts.txt"),
    ("noise_density", "noise_parts.txt", "noise_parts_cut.txt", "no total"),
    ("startup", "startup_wave_3.dat", "not_a_number.dat", "not a number"),
    ("startup", "startup_wave_3.dat", "startup_short.dat", "before 0.01 s"),
    ("startup", "startup_wave_ramp.dat", "startup_no_ienv.dat", "no vector ienv"),
    ("startup", "run.log", "run_no_valid.log", "no valid_ienv_pa"),
]


@pytest.mark.parametrize("plot, name, case, message", broken)
def test_fails_on_a_garbled_file(plot, name, case, message, tmp_path):
    folder, out, go = run(plot, tmp_path)
    shutil.copy(os.path.join(garbled, case), folder / name)
    result = go()
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()
