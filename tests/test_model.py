import shutil

import numpy as np
import pytest

from model.simulate import ModelError, build, plusargs, read_parameters, run

# SYNTHETIC PARAMETERS
# A hand-written set near the typical corner, so that the testbench can run without ngspice.
# None of these numbers is a characterisation result.


def parameters():
    found = {"vdd": 3.0, "temp": 27, "r_hs": 0.5, "r_ls": 0.3, "q_gate": 100e-12, "f_clamp": 1.94e6,
             "slope": 0.19e6, "t_peak": 25e-9, "t_min_on": 55e-9, "i_zcd": 0.4e-3, "t_zcd": 17e-9,
             "iq_idle": 70e-6, "q_cycle": 30e-12, "v_diode": 0.7, "t_dead": 3e-9, "v_fold": 0.5, "e_switch": 0.3e-9,
             "fold_v_1": 0.0, "fold_f_1": 0.1e6, "fold_hold_1": 1, "fold_v_2": 0.15, "fold_f_2": 0.27e6,
             "fold_hold_2": 1, "fold_v_3": 0.4, "fold_f_3": 0.77e6, "fold_hold_3": 1, "fold_v_4": 0.65,
             "fold_f_4": 1.3e6, "fold_hold_4": 0, "fold_v_5": 0.9, "fold_f_5": 1.73e6, "fold_hold_5": 0}
    levels = np.linspace(0.6, 2.88, 12)
    frequency = 1.94e6 * np.clip((levels - 0.75) / 0.45, 0, 1) ** 2
    threshold = np.where(levels < 1.2, 0.085, 0.085 + (levels - 1.2) / 1.68 * 0.158)
    for k, (level, hertz, amps) in enumerate(zip(levels, frequency, threshold), start=1):
        found |= {f"ve_{k}": level, f"f_{k}": hertz, f"ith_{k}": amps}
    return found


STEADY = ["+vout_start=1.2", "+ve_start=1.1", "+test=bench"]


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    return build("icarus", tmp_path_factory.mktemp("icarus"))


# PARAMETER FILE

def test_parameter_file_reads(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("r_hs = 0.5\nq_gate = 1e-10\n")
    assert read_parameters(path) == {"r_hs": 0.5, "q_gate": 1e-10}


@pytest.mark.parametrize("text", ["r_hs = fast\n", "r_hs 0.5\n", "r_hs = nan\n"])
def test_bad_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        read_parameters(tmp_path / "params.txt")


# TESTBENCH

def test_missing_parameter_stops_the_model(icarus, tmp_path):
    given = parameters()
    del given["q_gate"]
    with pytest.raises(ModelError):
        run(icarus, plusargs(given) + STEADY, tmp_path / "run.log")


def test_bench_regulates_and_resets(icarus, tmp_path):
    figures, failures = run(icarus, plusargs(parameters()) + STEADY, tmp_path / "run.log")
    assert failures == []
    assert figures["failures"] == "0"
    assert figures["reset_unknown_samples"] == "0"
    assert 1.164 < float(figures["vout_30ma_v"]) < 1.236
    assert 1.164 < float(figures["vout_1ma_v"]) < 1.236
    assert float(figures["efficiency_1ma_pct"]) < float(figures["efficiency_30ma_pct"])


def test_quiescent_current_moves_light_load_efficiency(icarus, tmp_path):
    base, _ = run(icarus, plusargs(parameters()) + STEADY, tmp_path / "base.log")
    raised, _ = run(icarus, plusargs(parameters() | {"iq_idle": 200e-6}) + STEADY, tmp_path / "raised.log")
    assert float(raised["efficiency_1ma_pct"]) < float(base["efficiency_1ma_pct"]) - 5


def test_simulators_agree(icarus, tmp_path):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed")
    verilator = build("verilator", tmp_path / "verilator")
    first, _ = run(icarus, plusargs(parameters()) + STEADY, tmp_path / "icarus.log")
    second, _ = run(verilator, plusargs(parameters()) + STEADY, tmp_path / "verilator.log")
    assert first == second
