import dataclasses
import json
import math

import numpy
import pytest

from leoslope import characterise, model, noise, timing
from leoslope.sequence import IREF, LATENCY_CLOCKS, PERIOD, SHORT_TIMEOUT, VTH

IDEAL = dataclasses.replace(model.DESIGN, residue=0.0, comparator_delay=0.0)
FULL_SCALE = 100e-9


def mapping(parameters):
    return dataclasses.asdict(parameters)


def test_ideal_channel_reads_its_current():
    currents = numpy.array([1e-9, 10e-9, 100e-9, 750e-9])
    for long in (False, True):
        assert model.reading(IDEAL, currents, long) == pytest.approx(currents, rel=1e-9)


def test_ideal_channel_has_no_nonlinearity():
    _, deviation, inl = model.nonlinearity(IDEAL)
    assert inl < 1e-9
    assert numpy.all(numpy.abs(deviation) < 1e-9)


def test_residue_and_delays_cancel_in_the_reading():
    offset = dataclasses.replace(IDEAL, residue=25e-9, comparator_delay=0.3e-6, sink_delay=5e-9)
    assert model.reading(offset, numpy.array([100e-9]))[0] == pytest.approx(100e-9, rel=1e-9)


def hand_inl(slope):
    """End-point nonlinearity of a copy with gain 1 + slope (V - VRST), worked in closed form.

    With a flat sink equal to IREF the reading is C w0 (exp(slope I T / C) - 1) / (slope T),
    w0 = 1 + slope (VTH + pedestal - VRST).
    """
    capacitance = IDEAL.capacitance
    length = model.window(True)
    w0 = 1 + slope * (VTH + IDEAL.pedestal - model.VRST)
    currents = numpy.linspace(0, FULL_SCALE, 100001)
    read = capacitance * w0 * numpy.expm1(slope * currents * length / capacitance) / (slope * length)
    line = read[-1] * currents / FULL_SCALE
    return 100 * numpy.max(numpy.abs(read - line)) / read[-1]


@pytest.mark.parametrize("slope", [0.02, -0.02])
def test_output_conductance_gives_the_inl_worked_by_hand(slope):
    channel = dataclasses.replace(IDEAL, gain_slope=slope)
    _, _, inl = model.nonlinearity(channel)
    assert inl == pytest.approx(hand_inl(slope), rel=1e-3)
    # a quarter of the bow of a square law: slope times the full-scale swing over 8
    swing = FULL_SCALE * model.window(True) / IDEAL.capacitance
    assert inl == pytest.approx(100 * abs(slope) * swing / 8, rel=0.05)


def test_sink_that_weakens_with_int_bows_below_the_line():
    # a weaker sink at the top stretches the large readings, so the middle falls below the end-point line
    levels = (0.0, 3.0)
    falling = dataclasses.replace(IDEAL, levels=levels, sink=(IREF * (1 + 0.02 * VTH), IREF * (1 - 0.02 * (3 - VTH))))
    rising = dataclasses.replace(IDEAL, levels=levels, sink=(IREF * (1 - 0.02 * VTH), IREF * (1 + 0.02 * (3 - VTH))))
    _, down, inl_down = model.nonlinearity(falling)
    _, up, inl_up = model.nonlinearity(rising)
    assert inl_down == pytest.approx(inl_up, rel=0.05)
    assert down[50] < 0 < up[50]


def test_edge_time_of_the_design():
    edge = model.edge_time(model.DESIGN, numpy.array([0.0, 100e-9]))
    length = model.window(False)
    charge = model.DESIGN.capacitance * model.DESIGN.pedestal + numpy.array([20e-9, 120e-9]) * length
    assert edge == pytest.approx(charge / IREF + model.DESIGN.comparator_delay, rel=1e-9)


def test_count_flags():
    design = model.DESIGN
    zero = model.count(design, 0.0)
    edge = float(model.edge_time(design, numpy.array([0.0]))[0])
    assert zero == model.Conversion(math.floor(edge / PERIOD) + LATENCY_CLOCKS, False, False)
    assert model.count(design, 1.2e-6) == model.Conversion(SHORT_TIMEOUT, True, False)
    assert model.count(design, -150e-9) == model.Conversion(1, False, True)
    value, conversion = model.result(design, -50e-9)
    assert value < 0 and not conversion.udr


def test_white_noise_gives_its_rms_over_the_window():
    frequencies = numpy.geomspace(1e-3, 1e9, 241)
    density = 4e-24
    length = model.window(True)
    copy = noise.window_variance(frequencies, numpy.full(frequencies.size, density), length)
    discharge = 60e-6
    sink = noise.window_variance(frequencies, numpy.full(frequencies.size, density), discharge)
    total, shares = model.conversion_noise(IDEAL, copy, sink, 100e-6, discharge)
    expected_copy = density / (2 * length)
    expected_sink = (discharge / length) ** 2 * density / (2 * discharge)
    expected_comparator = (IDEAL.capacitance * 100e-6 / length) ** 2
    assert shares["copy"] == pytest.approx(expected_copy, rel=1e-3)
    assert shares["sink"] == pytest.approx(expected_sink, rel=1e-3)
    assert shares["comparator"] == pytest.approx(expected_comparator, rel=1e-9)
    assert total == pytest.approx(math.sqrt(expected_copy + expected_sink + expected_comparator), rel=1e-3)


@pytest.mark.parametrize("bad", [float("nan"), -1.0])
def test_bad_noise_share_fails(bad):
    with pytest.raises(model.ModelError):
        model.conversion_noise(IDEAL, bad, 0.0, 0.0, 1e-6)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.json"
    model.DESIGN.save(path)
    assert model.Parameters.load(path) == model.DESIGN


@pytest.mark.parametrize("change", [
    {"capacitance": None},
    {"gain": "1.0"},
    {"pedestal": float("nan")},
    {"sink_delay": True},
    {"sink": [1e-6]},
    {"levels": [3.0, 0.0]},
    {"leak": "0 0"},
    {"gain": 0.0},
    {"steer_capacitance": -120e-15},
    {"dum_level": "0.62"},
    {"steer_charge": None},
])
def test_garbled_parameter_fails(change):
    values = mapping(model.DESIGN)
    values.update(change)
    with pytest.raises(model.ModelError):
        model.Parameters.from_mapping(values)


def test_missing_or_unknown_parameter_fails():
    values = mapping(model.DESIGN)
    del values["residue"]
    with pytest.raises(model.ModelError, match="residue"):
        model.Parameters.from_mapping(values)
    values = mapping(model.DESIGN)
    del values["steer_capacitance"]
    with pytest.raises(model.ModelError, match="steer_capacitance"):
        model.Parameters.from_mapping(values)
    values = mapping(model.DESIGN)
    values["offset"] = 0.0
    with pytest.raises(model.ModelError, match="offset"):
        model.Parameters.from_mapping(values)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"capacitance": 5e-11,')
    with pytest.raises(model.ModelError):
        model.Parameters.load(path)
    with pytest.raises(model.ModelError):
        model.Parameters.load(tmp_path / "missing.json")


def test_copy_fit_recovers_known_terms():
    levels = characterise.grid(characterise.COPY_LEVELS)
    known = {"residue": 22e-9, "residue_slope": -0.02e-9, "gain": 1.0004, "gain_slope": -1e-4,
             "gain_curvature": 2e-5, "gain_current": 300.0}
    channel = dataclasses.replace(IDEAL, **known)
    copies = numpy.array([model.copy_current(channel, current, levels) for current in characterise.COPY_CURRENTS])
    fitted = characterise.fit_copy(levels, copies)
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-15)


def test_printed_value_must_appear_once():
    assert characterise.printed("gain = 2.5e+01\n", "gain") == 25.0
    with pytest.raises(characterise.BenchError):
        characterise.printed("other = 1\n", "gain")
    with pytest.raises(characterise.BenchError):
        characterise.printed("gain = 1\ngain = 2\n", "gain")


def test_failed_simulation_is_seen():
    assert characterise.FAILURE.search("noise simulation(s) aborted\n")
    assert characterise.FAILURE.search("Error: no such vector onoise_spectrum\n")
    assert not characterise.FAILURE.search("Warning: Noise input source iref has no AC value\n")


def test_saved_parameters_are_plain_json(tmp_path):
    path = tmp_path / "model.json"
    model.DESIGN.save(path)
    assert json.loads(path.read_text())["levels"] == [0.0, 3.0]


SHARED = dict(steer_charge=1e-15, steer_capacitance=120e-15, dum_level=0.62, dum_resistance=0.0)


def test_charge_shared_at_the_switch_over_shortens_the_discharge():
    # INT gives up 1 fC + 120 fF x (0.75 - 0.62) V = 16.6 fC, which the 1 uA sink no longer has to remove
    shared = dataclasses.replace(IDEAL, **SHARED)
    assert model.steer_charge(shared, 0.0) == pytest.approx(16.6e-15, rel=1e-12, abs=0)
    assert model.start_level(shared, 0.0) == pytest.approx(VTH + IDEAL.pedestal - 16.6e-15 / IDEAL.capacitance, rel=1e-12)
    edges = model.edge_time(shared, numpy.array([0.0, 100e-9])) - model.edge_time(IDEAL, numpy.array([0.0, 100e-9]))
    assert edges == pytest.approx([-16.6e-9, -16.6e-9], rel=1e-9, abs=0)


def test_dum_rising_with_the_copy_reads_as_gain():
    # DUM 24 mV higher at 100 nA leaves 120 fF x 24 mV = 2.88 fC more on INT, +0.09% of the 3.2 pC signal
    shared = dataclasses.replace(IDEAL, **{**SHARED, "dum_resistance": 240e3})
    read = model.reading(shared, numpy.array([100e-9]))[0]
    assert read == pytest.approx(100e-9 * (1 + 120e-15 * 240e3 / model.window(False)), rel=1e-9, abs=0)
    _, _, inl = model.nonlinearity(shared)
    assert inl < 1e-9


def write_steering_run(path, charge, give_back, copy, dum=0.62, make=1e-6, stop=12e-6, recovery=1.5e-6):
    """A steering run: INT gives up charge in a 4 ns triangle at make, then the copy runs high and gives back give_back."""
    times = numpy.unique(numpy.concatenate([
        numpy.arange(0, stop + 1e-12, 10e-9),
        make + numpy.arange(-1e-9, 5e-9, 0.05e-9),
    ]))
    into = numpy.where(times > make, copy + give_back / recovery * numpy.exp(-(times - make) / recovery), 0.0)
    peak = charge / 2e-9
    into -= numpy.interp(times, make + numpy.array([0, 2e-9, 4e-9]), [0, peak, 0], left=0, right=0)
    steer = numpy.interp(times, [make - 0.5e-9, make + 0.5e-9], [0.0, 3.3])
    with open(path, "w") as handle:
        handle.write(" time i(vint) v(intenh) v(dum)\n")
        for row in zip(times, into, steer, numpy.full(times.size, dum)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_steering_run_gives_the_charge_known_by_construction(tmp_path):
    path = tmp_path / "steer_0na.txt"
    write_steering_run(path, 17e-15, 0.6e-15, 22e-9)
    charge, dum = characterise.steer_run(str(path), 3.3, 22e-9)
    assert charge == pytest.approx(16.4e-15, rel=1e-3, abs=0)
    assert dum == pytest.approx(0.62)


def test_steering_run_from_a_wrong_operating_point_fails(tmp_path):
    path = tmp_path / "steer_0na.txt"
    write_steering_run(path, 17e-15, 0.6e-15, 2.8e-6)
    with pytest.raises(characterise.BenchError, match="settles"):
        characterise.steer_run(str(path), 3.3, 22e-9)
    with pytest.raises(timing.WaveformError):
        characterise.steer_run(str(tmp_path / "missing.txt"), 3.3, 22e-9)
    path.write_text(" time i(vint) v(intenh) v(dum)\n0 0 0 0.62\n1e-9 0 nan 0.62\n")
    with pytest.raises(timing.WaveformError):
        characterise.steer_run(str(path), 3.3, 22e-9)


def test_steering_terms_recover_the_sharing():
    shared = dataclasses.replace(IDEAL, **{**SHARED, "dum_resistance": 213e3})
    runs = [(current, float(model.steer_charge(shared, current)), 0.62 + 213e3 * current) for current in (100e-9, 0.0)]
    terms = characterise.steering_terms(runs)
    for name, value in {**SHARED, "dum_resistance": 213e3}.items():
        assert terms[name] == pytest.approx(value, rel=1e-9, abs=0)
    with pytest.raises(characterise.BenchError, match="DUM"):
        characterise.steering_terms([(0.0, 17e-15, 0.62), (100e-9, 15e-15, 0.62)])
