import math

import pytest

from leoslope import frontend, timing

VDD = 3.3
VDDD = 1.2


def write_run(path, integrate_start, integrate_stop, discharge_start, edge, compare_edge="fall", step=1e-9,
              rise=0.01e6, delay=20e-9, dip=0.0):
    """A conversion's control, comparator and integrator waveforms with edges at known times.

    INT rises at rise (V/s) over the window, then falls to cross VTH exactly delay
    before the comparator edge. dip (V) is a transient in the first microsecond of the
    discharge that is gone again before the crossing.
    """
    end = edge + 2e-6
    peak = 0.75 + rise * (integrate_stop - integrate_start)
    fall = (peak - timing.VTH) / (edge - delay - discharge_start)
    rows = []
    count = int(end / step) + 1
    for index in range(count):
        moment = index * step
        steer = VDD if integrate_start <= moment < integrate_stop else 0.0
        sink = VDD if moment >= discharge_start else 0.0
        # comparator falls as a 10 ns ramp centred on the edge
        ramp = min(max((moment - edge) / 10e-9 + 0.5, 0.0), 1.0)
        compare = VDDD * (1 - ramp) if compare_edge == "fall" else VDDD * ramp
        up = min(max(moment, integrate_start), integrate_stop) - integrate_start
        down = max(moment - discharge_start, 0.0)
        level = 0.75 + rise * up - fall * down - dip * max(0.0, 1.0 - abs(down - 0.5e-6) / 0.5e-6)
        rows.append(f"{moment:.12e} {steer} {sink} {compare:.9f} {level:.9f}")
    path.write_text("time v(xdut.intenh) v(xdut.dish) v(cmp) v(xdut.int)\n" + "\n".join(rows) + "\n")


def load(path):
    waveform = timing.read_waveform(path)
    return waveform, timing.waveform_edges(waveform, VDD, VDDD)


@pytest.fixture
def environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    return tmp_path


def test_falling_ramp_crossing_is_exact():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [3.0, 2.0, 1.0, 0.0]
    assert timing.crossing(times, values, 1.5, "fall") == pytest.approx(1.5, abs=1e-12)


def test_rising_ramp_crossing_is_exact():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert timing.crossing(times, values, 2.25, "rise") == pytest.approx(2.25, abs=1e-12)


def test_rising_ramp_has_no_falling_edge():
    with pytest.raises(timing.WaveformError):
        timing.crossing([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, "fall")


def test_crossing_after_skips_earlier_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.0, 0.0, 1.0, 0.0, 1.0]
    assert timing.crossing(times, values, 0.5, "fall", after=1.5) == pytest.approx(2.5)


def test_conversion_edges_read_known_times(environment):
    path = environment / "edges_0na.txt"
    write_run(path, 4e-6, 36e-6, 36.25e-6, 39.5e-6)
    edges = timing.conversion_edges(path, VDD, VDDD)
    assert edges["window"] == pytest.approx(32e-6, rel=1e-4)
    assert edges["discharge"] == pytest.approx(3.25e-6, abs=2e-9)


def test_swapped_comparator_edge_is_an_error(environment):
    path = environment / "edges_0na.txt"
    write_run(path, 4e-6, 36e-6, 36.25e-6, 39.5e-6, compare_edge="rise")
    with pytest.raises(timing.WaveformError):
        timing.conversion_edges(path, VDD, VDDD)


def test_current_of_known_times():
    zero = {"window": 32e-6, "discharge": 3.0e-6}
    signal = {"window": 32e-6, "discharge": 3.32e-6}
    assert timing.measured_current(signal, zero) == pytest.approx(10e-9, rel=1e-9)


def test_current_catches_a_factor_of_two():
    zero = {"window": 32e-6, "discharge": 3.0e-6}
    signal = {"window": 16e-6, "discharge": 3.32e-6}
    assert timing.measured_current(signal, zero) != pytest.approx(10e-9, rel=0.01)


def test_current_sign_follows_the_edges():
    zero = {"window": 32e-6, "discharge": 3.0e-6}
    signal = {"window": 32e-6, "discharge": 1.4e-6}
    assert timing.measured_current(signal, zero) == pytest.approx(-50e-9, rel=1e-9)
    assert timing.measured_current(zero, signal) == pytest.approx(50e-9, rel=1e-9)


def test_conversion_figures_from_files(environment):
    write_run(environment / "edges_0na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6)
    write_run(environment / "edges_10na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6 + 0.3168e-6)
    write_run(environment / "edges_100na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6 + 3.2e-6)
    write_run(environment / "edges_750na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6 + 24.24e-6)
    figures = timing.conversion(str(environment))
    assert figures["gain_10na_signed_pct"] == pytest.approx(-1.0, abs=0.02)
    assert figures["gain_error_10na_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["gain_error_100na_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_750na_signed_pct"] == pytest.approx(1.0, abs=0.01)


def test_residue_from_integrate_slopes(environment):
    # 20 nA on 50 pF is 0.4 mV/us; 10 nA more makes 0.6 mV/us
    write_run(environment / "edges_0na.txt", 4e-6, 36e-6, 36.25e-6, 39.5e-6, rise=0.4e3, dip=0.03)
    write_run(environment / "edges_10na.txt", 4e-6, 36e-6, 36.25e-6, 39.8e-6, rise=0.6e3, dip=0.03)
    zero = load(environment / "edges_0na.txt")
    signal = load(environment / "edges_10na.txt")
    assert timing.residue_current(zero, signal, 10e-9) == pytest.approx(20e-9, rel=1e-3)


def test_residue_ignores_the_discharge_transient(environment):
    write_run(environment / "edges_0na.txt", 4e-6, 36e-6, 36.25e-6, 39.5e-6, rise=0.4e3)
    write_run(environment / "edges_10na.txt", 4e-6, 36e-6, 36.25e-6, 39.8e-6, rise=0.6e3)
    clean = timing.residue_current(load(environment / "edges_0na.txt"), load(environment / "edges_10na.txt"), 10e-9)
    write_run(environment / "edges_0na.txt", 4e-6, 36e-6, 36.25e-6, 39.5e-6, rise=0.4e3, dip=0.05)
    kicked = timing.residue_current(load(environment / "edges_0na.txt"), load(environment / "edges_10na.txt"), 10e-9)
    assert kicked == pytest.approx(clean, rel=1e-6)


def test_residue_with_swapped_runs_fails(environment):
    write_run(environment / "edges_0na.txt", 4e-6, 36e-6, 36.25e-6, 39.5e-6, rise=0.4e3)
    write_run(environment / "edges_10na.txt", 4e-6, 36e-6, 36.25e-6, 39.8e-6, rise=0.6e3)
    with pytest.raises(timing.WaveformError):
        timing.residue_current(load(environment / "edges_10na.txt"), load(environment / "edges_0na.txt"), 10e-9)


def test_comparator_term_of_known_delays(environment):
    # 10 nA over a 32 us window is 320 ns of discharge; 0.32 ns more delay is 0.1%
    write_run(environment / "edges_0na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6, delay=20e-9)
    write_run(environment / "edges_10na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6 + 320.32e-9, delay=20.32e-9)
    write_run(environment / "edges_100na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6 + 3.2e-6 - 6.4e-9, delay=20e-9)
    write_run(environment / "edges_750na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6 + 24e-6, delay=19e-9)
    figures = timing.conversion(str(environment))
    assert figures["comparator_term_10na_pct"] == pytest.approx(0.1, abs=0.005)
    assert figures["crossing_term_10na_pct"] == pytest.approx(0.0, abs=0.005)
    assert figures["comparator_term_100na_pct"] == pytest.approx(0.0, abs=0.002)
    assert figures["crossing_term_100na_pct"] == pytest.approx(-0.2, abs=0.002)
    assert figures["comparator_term_750na_signed_pct"] == pytest.approx(-1e-9 / 24e-6 * 100, abs=0.001)
    assert figures["comparator_term_750na_pct"] == pytest.approx(1e-9 / 24e-6 * 100, abs=0.001)
    for nanoamps in (10, 100, 750):
        total = figures[f"crossing_term_{nanoamps}na_pct"] + figures[f"comparator_term_{nanoamps}na_signed_pct"]
        assert total == pytest.approx(figures[f"gain_{nanoamps}na_signed_pct"], abs=1e-6)


def test_long_count_of_known_times():
    zero = {"discharge": 3.4e-6}
    # 3.4 us + 20 nA over 1920 clocks (9.6 us) + 100 nA over 2048 clocks (51.2 us) is 256 clocks
    assert timing.long_count(zero, 20e-9) == 256 + 3
    # twice the residue adds 38.4 clocks
    assert timing.long_count(zero, 40e-9) == 295 + 3


def test_missing_waveform_fails(environment):
    with pytest.raises(timing.WaveformError):
        timing.conversion(str(environment))


def test_garbled_waveform_fails(environment):
    path = environment / "edges_0na.txt"
    write_run(path, 4e-6, 36e-6, 36.25e-6, 39.5e-6)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(timing.WaveformError):
        timing.read_waveform(path)


def test_truncated_waveform_line_fails(environment):
    path = environment / "edges_0na.txt"
    write_run(path, 4e-6, 36e-6, 36.25e-6, 39.5e-6)
    lines = path.read_text().splitlines()
    lines[700] = " ".join(lines[700].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(timing.WaveformError):
        timing.read_waveform(path)


def test_nan_in_waveform_fails(environment):
    path = environment / "edges_0na.txt"
    path.write_text("time v(cmp)\n0 1.2\n1e-9 nan\n2e-9 0\n")
    with pytest.raises(timing.WaveformError):
        timing.read_waveform(path)


def test_main_fails_without_files(environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(environment))
    assert timing.main(["conversion"]) == 1
    assert timing.main(["nonsense"]) == 2


@pytest.mark.parametrize("low, high, worst", [(155.0, 147.0, 147.0), (147.0, 155.0, 147.0),
                                               (240.0, 205.0, 240.0), (205.0, 240.0, 240.0)])
def test_bias_picks_the_value_further_from_target(low, high, worst):
    figures = frontend.figures(low, high)
    assert figures["electrode_bias_mv"] == worst
    assert figures["bias_change_mv"] == pytest.approx(abs(high - low))


def test_bias_log_without_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("bias_1na_mv = 201.5\n")
    with pytest.raises(ValueError):
        frontend.read_biases(str(path))
    with pytest.raises(ValueError):
        frontend.read_biases(str(tmp_path / "absent.log"))


def test_bias_log_garbled_number_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("bias_1na_mv = 201.5\nbias_750na_mv = 20x1\n")
    with pytest.raises(ValueError):
        frontend.read_biases(str(path))


def test_gain_sweep_figures_from_files(environment):
    # 1 nA over a 32 us window is 32 ns of discharge
    errors = {3: 2.0, 10: -1.0, 30: 0.0, 100: 0.0, 300: 0.0, 750: 0.5}
    write_run(environment / "edges_0na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6)
    for nanoamps, error in errors.items():
        discharge = nanoamps * 32e-9 * (1 + error / 100)
        write_run(environment / f"edges_{nanoamps}na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6 + discharge)
    figures = timing.gain_sweep(str(environment))
    for nanoamps, error in errors.items():
        assert figures[f"gain_{nanoamps}na_signed_pct"] == pytest.approx(error, abs=0.01)
        assert figures[f"gain_error_{nanoamps}na_pct"] == pytest.approx(abs(error), abs=0.01)


def test_gain_sweep_without_one_current_fails(environment):
    write_run(environment / "edges_0na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6)
    for nanoamps in timing.SWEEP_NANOAMPS:
        if nanoamps != 300:
            write_run(environment / f"edges_{nanoamps}na.txt", 4e-6, 36e-6, 36.25e-6, 39.0e-6 + nanoamps * 32e-9)
    with pytest.raises(timing.WaveformError):
        timing.gain_sweep(str(environment))
