"""Tests of the datasheet plots"""

import os
import shutil
import sys

import numpy as np
import pytest
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "plots")
CORNERS = ["tt", "ss_cold", "ff_hot"]
SCALE = {"tt": 1.0, "ss_cold": 0.71, "ff_hot": 1.48}
SAMPLES = 20
CELLS = "* stand-in made for tests/test_plots.py\n* savir_core, extracted by Magic\n"


def write_table(path, columns):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(os.path.join(os.path.dirname(path), "cells.spice"), "w") as handle:
        handle.write(CELLS)


def settling(time, start, final, tau=3e-6):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


@pytest.fixture
def runs(tmp_path):
    """Bench folders laid out as signoff sim writes them, with made-up waveforms."""
    print("writing stand-in runs into", tmp_path)
    temps = np.array([-40, -20, 0, 20, 27, 40, 60, 80, 100, 125], dtype=float)
    vdd = np.linspace(1.62, 1.98, 37)
    ramp_time = np.linspace(0, 200e-6, 2001)
    pd_time = np.linspace(0, 200e-6, 4001)
    pd = np.where((pd_time < 20e-6) | ((pd_time > 100e-6) & (pd_time < 101e-6)), 1.8, 0.0)
    for corner in CORNERS:
        current = 1e-6 * SCALE[corner]
        write_table(str(tmp_path / "gm" / corner / "gm.dat"),
                    {"temp": temps, "gm": 23.6e-6 * SCALE[corner] * (1 - 1e-4 * (temps - 27) ** 2 / 100)})
        for temp in ("-40", "125"):
            write_table(str(tmp_path / "supply" / f"{corner}_temp_{temp}" / "supply.dat"),
                        {"vdd": vdd, "isnk0": current * (1 + 0.008 * (vdd - 1.8)),
                         "isrc0": current * (1 + 0.007 * (vdd - 1.8))})
        write_table(str(tmp_path / "startup" / corner / "startup.dat"),
                    {"time": ramp_time, "isnk0": settling(ramp_time, 20e-6, current)})
        write_table(str(tmp_path / "powerdown" / corner / "powerdown.dat"),
                    {"time": pd_time, "pd": pd, "isnk0": settling(pd_time, 25e-6, current)})

    # mismatch samples around 1.00 uA, and a prediction as make sizing writes it
    draw = np.random.default_rng(7).normal(1e-6, 0.008e-6, SAMPLES)
    time = np.linspace(0, 100e-6, 201)
    for index, value in enumerate(draw, start=1):
        write_table(str(tmp_path / "mismatch" / f"tt_sample_{index}" / "mismatch.dat"),
                    {"time": time, "isnk0": np.full_like(time, value)})
    prediction = tmp_path / "prediction.csv"
    prediction.write_text("group,sigma_over_mean\nM1/M2,0.004\ntotal,0.00892\n")
    return tmp_path


def options(runs, out, *names, **changes):
    argv = ["--out", str(out), "--samples", str(SAMPLES),
            "--gm", str(runs / "gm"), "--supply", str(runs / "supply"), "--startup", str(runs / "startup"),
            "--powerdown", str(runs / "powerdown"), "--mismatch", str(runs / "mismatch"),
            "--prediction", str(runs / "prediction.csv"),
            "--model", os.path.join(CASES, "model", "spec", "model"),
            "--psrr", os.path.join(CASES, "curves", "spec", "psrr"),
            "--noise", os.path.join(CASES, "curves", "spec", "noise"),
            "--filtered", os.path.join(CASES, "curves", "spec", "psrr"),
            "--unfiltered", os.path.join(CASES, "curves", "spec", "psrr")]
    for name, value in changes.items():
        argv[argv.index(f"--{name}") + 1] = value
    return argv + list(names)


def check_png(path):
    with Image.open(path) as image:
        assert image.size == (800, 500)
    assert 0 < os.path.getsize(path) < 60000


# every plot from the stand-ins

@pytest.mark.parametrize("name", list(plots.PLOTS))
def test_plot_writes_a_png(runs, tmp_path, name):
    out = tmp_path / "out"
    out.mkdir()
    print("making", name)
    path = plots.PLOTS[name](plots.arguments(options(runs, out)))
    assert path == str(out / f"{name}.png")
    check_png(path)


def test_gm_plot_without_the_model(runs, tmp_path, capsys):
    out = tmp_path / "out"
    argv = options(runs, out, "gm_temperature")
    del argv[argv.index("--model"):argv.index("--model") + 2]
    assert plots.main(argv) == 0
    assert "without --model" in capsys.readouterr().out
    check_png(out / "gm_temperature.png")


def test_main_makes_every_plot(runs, tmp_path):
    out = tmp_path / "out"
    assert plots.main(options(runs, out)) == 0
    assert sorted(os.listdir(out)) == sorted(f"{name}.png" for name in plots.PLOTS)


def test_extracted_and_schematic_labels(runs, tmp_path):
    run = runs / "gm" / "tt"
    assert plots.netlist(str(run)) == "extracted"
    (run / "cells.spice").write_text("* savir_pd\n* savir_core\n")
    assert plots.netlist(str(run)) == "schematic"


# missing and garbled inputs

def failure(argv, capsys):
    assert plots.main(argv) == 1
    return capsys.readouterr().err


def test_missing_corner_names_the_file(runs, tmp_path, capsys):
    shutil.rmtree(runs / "gm" / "ss_cold")
    out = tmp_path / "out"
    message = failure(options(runs, out, "gm_temperature"), capsys)
    assert os.path.join(str(runs / "gm"), "ss_cold", "gm.dat") + " not found" in message
    assert not (out / "gm_temperature.png").exists()


def test_missing_model_sweep_names_the_file(runs, tmp_path, capsys):
    model = tmp_path / "model"
    shutil.copytree(os.path.join(CASES, "model"), model)
    os.remove(model / "spec" / "model" / "ff_hot" / "model_sweep.csv")
    out = tmp_path / "out"
    message = failure(options(runs, out, "iout_temperature", model=str(model / "spec" / "model")), capsys)
    assert str(model / "spec" / "model" / "ff_hot" / "model_sweep.csv") in message
    assert not (out / "iout_temperature.png").exists()


def test_garbled_model_sweep_names_the_file(runs, tmp_path, capsys):
    model = tmp_path / "model"
    shutil.copytree(os.path.join(CASES, "model"), model)
    garbled = model / "spec" / "model" / "tt" / "model_sweep.csv"
    shutil.copy(os.path.join(CASES, "garbled", "model_sweep.csv"), garbled)
    out = tmp_path / "out"
    message = failure(options(runs, out, "iout_temperature", model=str(model / "spec" / "model")), capsys)
    assert f"{garbled}: data row 3 holds a field that is not a number" in message
    assert not (out / "iout_temperature.png").exists()


def test_garbled_waveform_names_the_file(runs, tmp_path, capsys):
    garbled = runs / "startup" / "ff_hot" / "startup.dat"
    garbled.write_text("time isnk0\n0 0\n1e-6 abc\n")
    out = tmp_path / "out"
    message = failure(options(runs, out, "release"), capsys)
    assert f"{garbled}:3: not a number" in message
    assert not (out / "release.png").exists()


def test_short_mismatch_run_fails(runs, tmp_path, capsys):
    shutil.rmtree(runs / "mismatch" / f"tt_sample_{SAMPLES}")
    message = failure(options(runs, tmp_path / "out", "mismatch_histogram"), capsys)
    assert f"{SAMPLES - 1} samples at tt, {SAMPLES} expected" in message


def test_garbled_prediction_names_the_file(runs, tmp_path, capsys):
    garbled = os.path.join(ROOT, "tests", "cases", "sizing_prediction_garbled.csv")
    message = failure(options(runs, tmp_path / "out", "mismatch_histogram", prediction=garbled), capsys)
    assert f"{garbled}: the total '0.0108x' is not a number" in message


def test_psrr_short_of_the_span_fails(runs, tmp_path, capsys):
    curves = tmp_path / "psrr"
    shutil.copytree(os.path.join(CASES, "curves", "spec", "psrr"), curves)
    short = curves / "tt" / "psrr.csv"
    short.write_text("\n".join(short.read_text().splitlines()[:-1]) + "\n")
    message = failure(options(runs, tmp_path / "out", "psrr", psrr=str(curves)), capsys)
    assert f"{short} covers 10 to 1e+07 Hz, not 10 to 1e+08 Hz" in message


def test_filter_comparison_without_the_unfiltered_runs_fails(runs, tmp_path, capsys):
    argv = options(runs, tmp_path / "out", "psrr_filter")
    del argv[argv.index("--unfiltered"):argv.index("--unfiltered") + 2]
    assert "no --unfiltered given" in failure(argv, capsys)
    assert not (tmp_path / "out" / "psrr_filter.png").exists()


def test_plot_without_its_input_fails(runs, tmp_path, capsys):
    argv = options(runs, tmp_path / "out", "noise")
    del argv[argv.index("--noise"):argv.index("--noise") + 2]
    assert "no --noise given" in failure(argv, capsys)


def test_unknown_plot_is_refused(runs, tmp_path):
    with pytest.raises(SystemExit):
        plots.arguments(options(runs, tmp_path / "out", "bode"))
