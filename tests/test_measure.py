import numpy as np
import pytest

from cases import synthetic
from measure import converter, figures, loop, startup, step
from measure.waveform import MeasureError, read

CASES = synthetic.__file__.rsplit("/", 1)[0]


# READER

@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "short_run.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read(f"{CASES}/{name}", converter.COLUMNS, 20e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read(tmp_path / "wave.txt", converter.COLUMNS, 1e-6)


def test_missing_column_fails(tmp_path):
    path = synthetic.step(tmp_path / "wave.txt", [])
    with pytest.raises(MeasureError, match="no column"):
        read(path, converter.COLUMNS, 60e-6)


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "short_run.txt", "absent.txt"])
def test_command_exits_nonzero_on_bad_input(name, capsys):
    code = converter.main(["--tstop", "20u", "--start", "5u", "--figures", "vout_avg", "--file", f"{CASES}/{name}"])
    assert code == 1
    assert "vout_avg" not in capsys.readouterr().out


# EDGES

def test_crossings_keep_direction():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 5), 1.0, 0.0)
    assert figures.crossings(time, signal, 0.5, rising=True) == pytest.approx([2.005], abs=0.006)
    assert figures.crossings(time, signal, 0.5, rising=False) == pytest.approx([4.995], abs=0.006)


def test_crossings_band_counts_a_plateau_wobble_once():
    time = np.linspace(0, 10, 10001)
    signal = np.where(time < 2, 1.0, 0.0)
    wobble = (time >= 2) & (time < 2.3)
    signal[wobble] = 0.5 + 0.02 * np.sin(2 * np.pi * time[wobble] / 0.05)
    signal[time > 6] = 1.0
    signal[time > 8] = 0.0
    assert len(figures.crossings(time, signal, 0.5, rising=False)) > 2
    edges = figures.crossings(time, signal, 0.5, rising=False, band=0.25)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(2.3, abs=0.06)
    assert edges[1] == pytest.approx(8.0, abs=0.002)


def test_period_spread_uses_falling_gate_edges(tmp_path):
    path = synthetic.uneven(tmp_path / "wave.txt")
    found = converter.steady(read(path, converter.COLUMNS, 20e-6), 1e-6)
    assert found["period_spread_pct"] == pytest.approx(20.0, abs=0.3)


# STEADY STATE

@pytest.fixture
def steady(tmp_path):
    path = synthetic.converter(tmp_path / "wave.txt")
    return converter.steady(read(path, converter.COLUMNS, 20e-6), 5e-6)


def test_frequency(steady):
    assert steady["fsw_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert steady["fsw_khz"] == pytest.approx(1000.0, rel=1e-3)


def test_average_and_ripple(steady):
    assert steady["vout_avg"] == pytest.approx(1.2, abs=1e-4)
    assert steady["ripple_mv"] == pytest.approx(10.0, rel=0.01)


def test_efficiency_and_quiescent_current(steady):
    assert steady["efficiency_pct"] == pytest.approx(85.0, abs=0.1)
    assert steady["iq_ua"] == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("drawn, returned", [(40e-6, 70e-6), (70e-6, 40e-6)])
def test_quiescent_current_takes_the_larger_of_avin_and_agnd(tmp_path, drawn, returned):
    path = synthetic.converter(tmp_path / "wave.txt", quiescent=drawn, returned=returned)
    found = converter.steady(read(path, converter.COLUMNS, 20e-6), 5e-6)
    assert found["iq_ua"] == pytest.approx(70.0, rel=1e-3)


def test_gate_stress_is_the_gate_to_drain_swing_below_ground(steady):
    # gp sits at the 3 V supply while the body diode pulls sw to -0.7 V
    assert steady["gate_max_v"] == pytest.approx(3.7, abs=1e-6)


def test_gate_stress_sees_a_spike_on_sw(tmp_path):
    path = synthetic.converter(tmp_path / "wave.txt")
    columns = read(path, converter.COLUMNS, 20e-6)
    spike = np.argmin(np.abs(columns["time"] - 10.9e-6))
    columns["v(sw)"][spike] = 4.5
    assert converter.steady(columns, 5e-6)["gate_max_v"] == pytest.approx(4.5, abs=1e-6)


def stress_events(tmp_path, ground_dip, damping_gate):
    """The converter waveform with pgnd dipping at 8.9 us (gp held at 3 V) and dg raised at 12.9 us (sw at 0 V)."""
    path = synthetic.converter(tmp_path / "wave.txt")
    columns = read(path, converter.COLUMNS, 20e-6)
    time = columns["time"]
    columns["v(pgnd)"][np.argmin(np.abs(time - 8.9e-6))] = -ground_dip
    columns["v(xdut.xdriver.dg)"][np.argmin(np.abs(time - 12.9e-6))] = damping_gate
    return converter.steady(columns, 5e-6)


def test_gate_stress_names_its_pair_and_time(steady):
    # The first body-diode interval of the window, 0.25 us after the first edge at 5.25 us
    assert steady["gate_max_v"] == pytest.approx(3.7, abs=1e-6)
    assert steady["gate_max_pair"] in ("gp to sw", "pg to sw")
    assert steady["gate_max_us"] == pytest.approx(5.5, abs=0.002)


@pytest.mark.parametrize("ground_dip, damping_gate, volts, pair, at", [
    (1.2, 3.9, 4.2, "gp to pgnd", 8.9),
    (0.9, 4.2, 4.2, "dg to sw", 12.9),
])
def test_gate_stress_takes_the_larger_event_in_both_orders(tmp_path, ground_dip, damping_gate, volts, pair, at):
    found = stress_events(tmp_path, ground_dip, damping_gate)
    assert found["gate_max_v"] == pytest.approx(volts, abs=1e-6)
    assert found["gate_max_pair"] == pair
    assert found["gate_max_us"] == pytest.approx(at, abs=0.002)


@pytest.mark.parametrize("name", sorted(converter.NODES.values()))
def test_gate_stress_without_a_node_fails(tmp_path, name, capsys):
    columns = read(synthetic.converter(tmp_path / "full.txt"), converter.COLUMNS, 20e-6)
    path = synthetic.write(tmp_path / "wave.txt", {key: value for key, value in columns.items() if key != name})
    with pytest.raises(MeasureError, match="no column"):
        read(path, converter.COLUMNS, 20e-6)
    assert converter.main(["--tstop", "20u", "--start", "5u", "--figures", "gate_max_v", "--file", str(path)]) == 1
    assert "gate_max" not in capsys.readouterr().out


def test_command_prints_the_pair_as_no_figure(tmp_path, capsys):
    path = synthetic.converter(tmp_path / "wave.txt")
    figures_wanted = "gate_max_v,gate_max_pair,gate_max_us"
    assert converter.main(["--tstop", "20u", "--start", "5u", "--figures", figures_wanted, "--file", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("gate_max_v = 3.7")
    assert lines[1] in ("gate_max_pair: gp to sw", "gate_max_pair: pg to sw")
    assert lines[2].startswith("gate_max_us = 5.5")


@pytest.mark.parametrize("slope", [1e3, -1e3])
def test_drift_keeps_its_sign(tmp_path, slope):
    path = synthetic.converter(tmp_path / "wave.txt", drift=slope)
    found = converter.steady(read(path, converter.COLUMNS, 20e-6), 5e-6)
    # 15 cycles in the window, so the thirds are 5 cycles apart: 10 us at 1 mV/us
    assert found["drift_mv"] == pytest.approx(slope * 10e-6 * 1e3, rel=0.02)


def test_steady_window_has_no_drift(steady):
    assert abs(steady["drift_mv"]) < 1e-3


def test_diode_time(steady):
    assert steady["diode_ns"] == pytest.approx(5.0, abs=1.1)


def test_doubled_inductor_current_doubles_the_efficiency(tmp_path):
    path = synthetic.converter(tmp_path / "wave.txt")
    columns = read(path, converter.COLUMNS, 20e-6)
    columns["i(lout)"] = 2 * columns["i(lout)"]
    assert converter.steady(columns, 5e-6)["efficiency_pct"] == pytest.approx(170.0, abs=0.2)


def test_reversed_supply_current_fails(tmp_path):
    path = synthetic.converter(tmp_path / "wave.txt")
    columns = read(path, converter.COLUMNS, 20e-6)
    columns["i(vpvin)"] = -columns["i(vpvin)"]
    columns["i(vavin)"] = -columns["i(vavin)"]
    with pytest.raises(MeasureError, match="not positive"):
        converter.steady(columns, 5e-6)


def test_too_few_cycles_fail(tmp_path):
    path = synthetic.converter(tmp_path / "wave.txt")
    with pytest.raises(MeasureError, match="edges"):
        converter.steady(read(path, converter.COLUMNS, 20e-6), 18.5e-6)


def test_command_prints_figures(tmp_path, capsys):
    path = synthetic.converter(tmp_path / "wave.txt")
    assert converter.main(["--tstop", "20u", "--start", "5u", "--figures", "efficiency_pct,fsw_mhz", "--file", str(path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0].startswith("efficiency_pct = 85")
    assert lines[1].startswith("fsw_mhz = 1")


# LOAD STEP

def step_figures(tmp_path, dips):
    path = synthetic.step(tmp_path / "wave.txt", dips)
    return step.step_figures(read(path, step.COLUMNS, 60e-6), 10e-6, 2e-6)


def test_single_dip(tmp_path):
    found = step_figures(tmp_path, [(10e-6, 0.030, 10e-6)])
    assert found["vout_before"] == pytest.approx(1.2, abs=1e-4)
    assert found["undershoot_mv"] == pytest.approx(31.0, abs=0.1)
    assert 9.0 < found["recovery_us"] < 9.8


@pytest.mark.parametrize("depths, recovery", [((0.020, 0.035), 18.46), ((0.035, 0.020), 16.78)])
def test_deepest_dip_and_last_exit_in_both_orders(tmp_path, depths, recovery):
    found = step_figures(tmp_path, [(10e-6, depths[0], 3e-6), (25e-6, depths[1], 3e-6)])
    assert found["undershoot_mv"] == pytest.approx(36.0, abs=0.2)
    assert found["recovery_us"] == pytest.approx(recovery, abs=0.3)


def test_unrecovered_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="still outside"):
        step_figures(tmp_path, [(10e-6, 0.030, 1e-3)])


def test_short_hold_after_recovery_fails(tmp_path):
    path = synthetic.step(tmp_path / "wave.txt", [(10e-6, 0.030, 10e-6)], stop=21e-6)
    columns = read(path, step.COLUMNS, 21e-6)
    assert step.step_figures(columns, 10e-6, 2e-6, hold=1e-6)["recovery_us"] == pytest.approx(9.4, abs=0.4)
    with pytest.raises(MeasureError, match="before the end"):
        step.step_figures(columns, 10e-6, 2e-6, hold=4e-6)


# LOOP GAIN

TONES = [10e3, 30e3, 50e3, 70e3, 90e3, 110e3, 130e3, 150e3]
BENCH_TONES = [62.5e3, 187.5e3, 312.5e3, 437.5e3]


def type_two(scale):
    def gain(f):
        s = 2j * np.pi * f
        return scale * (1 + s / (2 * np.pi * 10e3)) / (s * s * (1 + s / (2 * np.pi * 300e3)))
    return gain


def integrator(crossing, pole):
    def gain(f):
        s = 2j * np.pi * f
        return 2 * np.pi * crossing * abs(1 + 1j * crossing / pole) / (s * (1 + s / (2 * np.pi * pole)))
    return gain


def exact_margin(gain):
    grid = np.geomspace(1e3, 1e6, 200001)
    values = gain(grid)
    k = np.nonzero(np.abs(values) < 1)[0][0]
    return 180 + np.degrees(np.angle(values[k])) % 360 - 360, grid[k]


def test_phase_margin_of_known_loop(tmp_path):
    gain = type_two(2.4e10)
    path = synthetic.loop(tmp_path / "wave.txt", TONES, gain)
    degrees, crossing = loop.margin(read(path, loop.COLUMNS, 120e-6), TONES, 20e-6, 120e-6)
    expected, at = exact_margin(gain)
    assert degrees == pytest.approx(expected, abs=1.0)
    assert crossing == pytest.approx(at, rel=0.03)


def test_doubled_gain_moves_the_margin(tmp_path):
    low, _ = exact_margin(type_two(2.4e10))
    high, _ = exact_margin(type_two(4.8e10))
    assert abs(low - high) > 3
    path = synthetic.loop(tmp_path / "wave.txt", TONES, type_two(4.8e10))
    degrees, _ = loop.margin(read(path, loop.COLUMNS, 120e-6), TONES, 20e-6, 120e-6)
    assert degrees == pytest.approx(high, abs=1.0)


def test_positive_feedback_is_not_a_margin(tmp_path):
    gain = type_two(2.4e10)
    path = synthetic.loop(tmp_path / "wave.txt", TONES, lambda f: -gain(f))
    degrees, _ = loop.margin(read(path, loop.COLUMNS, 120e-6), TONES, 20e-6, 120e-6)
    expected, _ = exact_margin(gain)
    assert abs(degrees - expected) > 170


def test_gain_that_never_crosses_fails(tmp_path):
    path = synthetic.loop(tmp_path / "wave.txt", TONES, type_two(1e8))
    with pytest.raises(MeasureError, match="cross"):
        loop.margin(read(path, loop.COLUMNS, 120e-6), TONES, 20e-6, 120e-6)


def test_products_on_a_tone_fail(tmp_path):
    tones = [62.5e3, 125e3, 187.5e3, 250e3]
    path = synthetic.loop(tmp_path / "wave.txt", tones, type_two(2.4e10), start=2e-6, stop=18e-6)
    with pytest.raises(MeasureError, match="falls on"):
        loop.margin(read(path, loop.COLUMNS, 18e-6), tones, 2e-6, 18e-6)


@pytest.mark.parametrize("tones", [TONES, BENCH_TONES, [20e3, 60e3, 100e3, 140e3]])
def test_odd_multiples_keep_products_off_the_tones(tones):
    assert loop.products_on_tones(tones) == []


@pytest.mark.parametrize("crossing, pole", [(75e3, 100e3), (100e3, 150e3), (130e3, 300e3)])
def test_bench_tones_across_the_crossover_range(tmp_path, crossing, pole):
    # An octave of tone spacing was within 1 degree on these loops; 62.5 to 187.5 kHz costs about 1.5
    gain = integrator(crossing, pole)
    path = synthetic.loop(tmp_path / "wave.txt", BENCH_TONES, gain, start=2e-6, stop=18e-6)
    degrees, crossing = loop.margin(read(path, loop.COLUMNS, 18e-6), BENCH_TONES, 2e-6, 18e-6)
    expected, at = exact_margin(gain)
    assert degrees == pytest.approx(expected, abs=2.0)
    assert crossing == pytest.approx(at, rel=0.06)


@pytest.mark.parametrize("multiple", [2, 4, 6])
def test_product_on_an_even_multiple_leaves_the_margin(tmp_path, multiple):
    path = synthetic.loop(tmp_path / "wave.txt", BENCH_TONES, integrator(100e3, 150e3), start=2e-6, stop=18e-6)
    columns = read(path, loop.COLUMNS, 18e-6)
    clean, _ = loop.margin(columns, BENCH_TONES, 2e-6, 18e-6)
    product = 0.5e-3 * np.cos(2 * np.pi * multiple * 62.5e3 * columns["time"] + 0.3)
    columns["v(out)"] = columns["v(out)"] + product
    columns["v(sense)"] = columns["v(sense)"] + product
    degrees, _ = loop.margin(columns, BENCH_TONES, 2e-6, 18e-6)
    assert degrees == pytest.approx(clean, abs=0.01)


def test_window_without_whole_tone_periods_fails(tmp_path):
    path = synthetic.loop(tmp_path / "wave.txt", TONES, type_two(2.4e10))
    with pytest.raises(MeasureError, match="whole number"):
        loop.margin(read(path, loop.COLUMNS, 120e-6), TONES, 25e-6, 120e-6)


# CCM PEAKS

@pytest.mark.parametrize("peaks", [(0.15, 0.17), (0.17, 0.15)])
def test_alternating_peaks_spread(tmp_path, peaks):
    path = synthetic.subharmonic(tmp_path / "wave.txt", peaks)
    found = converter.steady(read(path, converter.COLUMNS, 20e-6), 2e-6)
    assert found["peak_spread_pct"] == pytest.approx(100 * 0.01 / 0.16, rel=0.02)
    assert found["peak_ma"] == pytest.approx(170, rel=0.005)


def test_steady_peaks_have_no_spread(tmp_path):
    path = synthetic.subharmonic(tmp_path / "wave.txt", (0.16,))
    found = converter.steady(read(path, converter.COLUMNS, 20e-6), 2e-6)
    assert found["peak_spread_pct"] < 0.1


# START-UP

def test_startup_time_and_peak(tmp_path):
    path = synthetic.startup(tmp_path / "wave.txt", rise=100e-6)
    found = startup.startup_figures(read(path, startup.COLUMNS, 150e-6), 2e-6)
    assert found["startup_vout_us"] == pytest.approx(97.0 + 0.25, abs=0.3)
    assert found["peak_il_ma"] == pytest.approx(180, rel=1e-3)


def test_startup_overshoot_counts_until_it_settles(tmp_path):
    path = synthetic.startup(tmp_path / "wave.txt", rise=50e-6, overshoot=0.1)
    found = startup.startup_figures(read(path, startup.COLUMNS, 150e-6), 2e-6)
    assert found["startup_vout_us"] == pytest.approx(50 + 10e-6 * np.log(0.1 / 0.036) * 1e6, abs=0.5)


def test_output_that_never_arrives_fails(tmp_path):
    path = synthetic.startup(tmp_path / "wave.txt", rise=400e-6)
    with pytest.raises(MeasureError):
        startup.startup_figures(read(path, startup.COLUMNS, 150e-6), 2e-6)
