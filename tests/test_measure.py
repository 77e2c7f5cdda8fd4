# ==================================================================================================
# test_measure.py  Known-answer tests of the measurement library
# ==================================================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from measure import (MeasureError, average_power, cutoff, gain_at, harmonic_dbc,  # noqa: E402
                     read_wrdata, resonance, settle_time, trim_search, window_mean, worst,
                     settle_to, peak_after, crossings)

CASES = Path(__file__).resolve().parent / "cases"

# RC values of measure_rc.cir
RC_FC = 1.0 / (2 * math.pi * 1e3 * 159.155e-12)


def butterworth_db(freq, fc=1e6, loss_db=0.6):
    return -10 * np.log10(1 + (freq / fc) ** 4) - loss_db


# --------------------------------------------------------------------------------------------------
# wrdata reader
# --------------------------------------------------------------------------------------------------

def test_wrdata_pair_complex():
    data = read_wrdata(CASES / "measure_rc_pair.txt", ["out", "in"], complex_data=True)
    freq = data["x"]
    assert freq.size == 101
    assert freq[0] == pytest.approx(1e3)
    assert freq[-1] == pytest.approx(1e8)
    np.testing.assert_allclose(data["in"], np.ones(101), atol=1e-9)

    # The imaginary part of an RC low-pass is negative, so a swapped or negated pair fails.
    expected = 1 / (1 + 1j * freq / RC_FC)
    np.testing.assert_allclose(data["out"], expected, rtol=1e-6, atol=1e-8)


def test_wrdata_single_scale_matches_pair():
    pair = read_wrdata(CASES / "measure_rc_pair.txt", ["out", "in"], complex_data=True)
    single = read_wrdata(CASES / "measure_rc_single.txt", ["out", "in"], single_scale=True,
                         complex_data=True)
    for name in ("x", "out", "in"):
        np.testing.assert_array_equal(single[name], pair[name])


def test_wrdata_real_vectors(tmp_path):
    pair = tmp_path / "pair.txt"
    pair.write_text(" 0.0  1.0  0.0 -2.0\n 1.0  3.0  1.0 -4.0\n\n 2.0  5.0  2.0 -6.0\n")
    single = tmp_path / "single.txt"
    single.write_text(" 0.0  1.0 -2.0\n 1.0  3.0 -4.0\n 2.0  5.0 -6.0\n")
    for data in (read_wrdata(pair, ["a", "b"]), read_wrdata(single, ["a", "b"], single_scale=True)):
        np.testing.assert_array_equal(data["x"], [0.0, 1.0, 2.0])
        np.testing.assert_array_equal(data["a"], [1.0, 3.0, 5.0])
        np.testing.assert_array_equal(data["b"], [-2.0, -4.0, -6.0])


def test_wrdata_mixed_real_and_complex(tmp_path):
    path = tmp_path / "mixed.txt"
    path.write_text(" 1.0  -3.0  1.0  0.5 -0.25\n 2.0  -6.0  2.0  0.4 -0.5\n")
    data = read_wrdata(path, ["db", "out"], complex_data=[False, True])
    np.testing.assert_array_equal(data["db"], [-3.0, -6.0])
    np.testing.assert_array_equal(data["out"], [0.5 - 0.25j, 0.4 - 0.5j])


def test_wrdata_layout_of_installed_ngspice(tmp_path):
    # Fails, rather than skips, when ngspice is missing.
    shutil.copy(CASES / "measure_rc.cir", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "measure_rc.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    for name, single in (("measure_rc_pair.txt", False), ("measure_rc_single.txt", True)):
        fresh = read_wrdata(tmp_path / name, ["out", "in"], single_scale=single, complex_data=True)
        stored = read_wrdata(CASES / name, ["out", "in"], single_scale=single, complex_data=True)
        for key in ("x", "out", "in"):
            np.testing.assert_allclose(fresh[key], stored[key], rtol=1e-7, atol=1e-12)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read_wrdata(tmp_path / "absent.txt", ["a"])


def test_wrdata_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n\n")
    with pytest.raises(MeasureError, match="no data"):
        read_wrdata(path, ["a"])


def test_wrdata_garbled_line():
    with pytest.raises(MeasureError, match=r"measure_garbled.txt:4 is not numeric"):
        read_wrdata(CASES / "measure_garbled.txt", ["out", "in"])


def test_wrdata_header_line_rejected(tmp_path):
    path = tmp_path / "names.txt"
    path.write_text(" time  v(a)\n 0.0  1.0\n")
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_wrdata(path, ["a"])


def test_wrdata_wrong_column_count():
    with pytest.raises(MeasureError, match="has 6 columns, expected 3"):
        read_wrdata(CASES / "measure_rc_pair.txt", ["out"], complex_data=True)


def test_wrdata_complex_read_as_real():
    # Six columns also fit three real vectors, but the second "scale" is an imaginary part.
    with pytest.raises(MeasureError, match="scale column"):
        read_wrdata(CASES / "measure_rc_pair.txt", ["a", "b", "c"])


# --------------------------------------------------------------------------------------------------
# Cutoff and gain
# --------------------------------------------------------------------------------------------------

def test_cutoff_butterworth_with_passband_loss():
    freq = np.logspace(3, 8, 101)
    found = cutoff(freq, butterworth_db(freq))

    # An absolute -3 dB crossing would read 0.927 MHz here.
    assert found == pytest.approx(1e6, rel=1e-3)


def test_cutoff_between_points():
    freq = np.logspace(3.01, 8, 250)
    assert not np.any(np.isclose(freq, 1e4))
    assert not np.any(np.isclose(freq, 1e6, rtol=1e-3))
    assert cutoff(freq, butterworth_db(freq)) == pytest.approx(1e6, rel=1e-3)


def test_cutoff_coarse_sweep():
    # Linear interpolation over 20 points per decade reads this corner 0.3 % low.
    freq = np.logspace(3.01, 8, 100)
    with pytest.raises(MeasureError, match="too coarse"):
        cutoff(freq, butterworth_db(freq))


def test_cutoff_rc_from_ngspice():
    data = read_wrdata(CASES / "measure_rc_pair.txt", ["out", "in"], complex_data=True)
    gain_db = 20 * np.log10(np.abs(data["out"]))

    # Half power relative to the 10 kHz gain of a first-order low-pass.
    expected = RC_FC * math.sqrt(2 * (1 + (1e4 / RC_FC) ** 2) - 1)
    assert cutoff(data["x"], gain_db) == pytest.approx(expected, rel=1e-4)


def test_cutoff_ignores_crossing_below_reference():
    # A 10 dB notch at 2 kHz falls through the level before the 10 kHz reference.
    freq = np.logspace(2, 8, 1201)
    notch = -10 * np.exp(-((np.log10(freq / 2e3)) / 0.05) ** 2)
    gain_db = butterworth_db(freq) + notch
    assert gain_db[np.argmin(np.abs(freq - 2e3))] < -10
    assert cutoff(freq, gain_db) == pytest.approx(1e6, rel=1e-3)


def test_cutoff_takes_first_crossing():
    # A 25 dB resonance at 3 MHz lifts the gain back over the level after the corner.
    freq = np.logspace(3, 8, 1001)
    resonance = 25 * np.exp(-((np.log10(freq / 3e6)) / 0.05) ** 2)
    gain_db = butterworth_db(freq) + resonance
    assert gain_db[np.argmin(np.abs(freq - 3e6))] > 0
    assert cutoff(freq, gain_db) == pytest.approx(1e6, rel=1e-3)


def test_cutoff_no_crossing_file():
    data = read_wrdata(CASES / "measure_ac_nocross.txt", ["wide"], complex_data=True)
    gain_db = 20 * np.log10(np.abs(data["wide"]))
    with pytest.raises(MeasureError, match="never falls"):
        cutoff(data["x"], gain_db)


@pytest.mark.parametrize("freq, gain, ref, message", [
    ([1e3, 1e5, 1e4, 1e7], [0, 0, -1, -10], 1e4, "not strictly increasing"),
    ([0.0, 1e4, 1e6, 1e7], [0, 0, -1, -10], 1e4, "positive"),
    ([1e3, 1e4, 1e6, 1e7], [0, math.nan, -1, -10], 1e4, "NaN"),
    ([1e3, 1e4, 1e6, 1e7], [0, 0, -10], 1e4, "points"),
    ([1e5, 1e6, 1e7, 1e8], [0, 0, -1, -10], 1e4, "outside"),
])
def test_cutoff_bad_input(freq, gain, ref, message):
    with pytest.raises(MeasureError, match=message):
        cutoff(freq, gain, ref_freq=ref)


def biquad(freq, f0, q, gain=0.93):
    s = 1j * freq / f0
    return gain / (s * s + s / q + 1)


@pytest.mark.parametrize("q", [0.5, 0.707, 0.745, 1.3])
def test_resonance_of_biquads(q):
    freq = np.logspace(3, 8, 501)
    f0, found = resonance(freq, biquad(freq, 1.1e6, q))
    assert f0 == pytest.approx(1.1e6, rel=1e-3)
    assert found == pytest.approx(q, rel=2e-3)


def test_resonance_ignores_passband_loss_and_later_poles():
    # A pole at 60 MHz lags 1 degree at f0, which moves f0 down by about 1.2% at Q 0.707.
    freq = np.logspace(3, 9, 601)
    f0, q = resonance(freq, biquad(freq, 1e6, 0.707, gain=0.5) / (1 + 1j * freq / 60e6))
    assert f0 == pytest.approx(0.988e6, rel=5e-3)
    assert 0.70 < q < 0.73


def test_resonance_without_90_degrees_fails():
    freq = np.logspace(3, 8, 101)
    with pytest.raises(MeasureError, match="90 degrees"):
        resonance(freq, 1 / (1 + 1j * freq / 1e6))


def test_resonance_of_inverted_response_fails():
    freq = np.logspace(3, 8, 501)
    with pytest.raises(MeasureError, match="90 degrees"):
        resonance(freq, -biquad(freq, 1e6, 0.707))


@pytest.mark.parametrize("response, message", [
    (np.full(101, np.nan), "NaN"),
    (np.zeros(101), "zero"),
    (np.ones(50), "points"),
])
def test_resonance_bad_input(response, message):
    with pytest.raises(MeasureError, match=message):
        resonance(np.logspace(3, 8, 101), response)


def test_gain_at_log_frequency():
    freq = np.array([1e3, 1e4, 1e5])
    gain_db = np.array([0.0, -20.0, -40.0])
    assert gain_at(freq, gain_db, 3e3) == pytest.approx(-20 * math.log10(3), abs=1e-9)
    assert gain_at(freq, gain_db, 1e4) == pytest.approx(-20.0)


def test_gain_at_outside_data():
    with pytest.raises(MeasureError, match="outside"):
        gain_at([1e3, 1e4], [0.0, -1.0], 2e4)


# --------------------------------------------------------------------------------------------------
# Harmonic distortion
# --------------------------------------------------------------------------------------------------

F0 = 1e6


def distorted_sine(periods=10.37, points_per_period=2000, startup=None):
    rng = np.random.default_rng(7)
    count = int(periods * points_per_period)
    step = 1 / (F0 * points_per_period)
    time = np.arange(count) * step + rng.uniform(-0.3, 0.3, count) * step
    time[0] = 0.0
    amplitude = 0.1
    signal = (0.9
              + amplitude * np.sin(2 * np.pi * F0 * time + 0.4)
              + amplitude * 10 ** (-30 / 20) * np.sin(4 * np.pi * F0 * time + 1.1)
              + amplitude * 10 ** (-45 / 20) * np.sin(6 * np.pi * F0 * time - 0.7))
    if startup is not None:
        signal = np.where(time < startup, signal + 0.5 * np.exp(-time / 2e-7), signal)
    return time, signal


def test_hd3_reads_third_not_second():
    time, signal = distorted_sine()
    assert harmonic_dbc(time, signal, F0) == pytest.approx(-45.0, abs=0.1)
    assert harmonic_dbc(time, signal, F0, harmonic=2) == pytest.approx(-30.0, abs=0.1)


def test_hd3_given_periods_and_skip():
    time, signal = distorted_sine(startup=2e-6)
    assert harmonic_dbc(time, signal, F0, periods=4) == pytest.approx(-45.0, abs=0.1)
    assert harmonic_dbc(time, signal, F0, skip=2e-6) == pytest.approx(-45.0, abs=0.1)


def test_hd3_startup_is_not_skipped_by_default():
    time, signal = distorted_sine(startup=2e-6)
    assert abs(harmonic_dbc(time, signal, F0) + 45.0) > 1.0


def test_hd_uniform_grid():
    time = np.linspace(0, 5 / F0, 5001)
    signal = np.sin(2 * np.pi * F0 * time) + 0.01 * np.sin(6 * np.pi * F0 * time)
    assert harmonic_dbc(time, signal, F0) == pytest.approx(-40.0, abs=0.01)


def test_hd_short_record():
    time = np.linspace(0, 1.9 / F0, 500)
    with pytest.raises(MeasureError, match="whole periods"):
        harmonic_dbc(time, np.sin(2 * np.pi * F0 * time), F0)


def test_hd_too_many_periods():
    time, signal = distorted_sine()
    with pytest.raises(MeasureError, match="periods must be"):
        harmonic_dbc(time, signal, F0, periods=11)


def test_hd_non_monotonic_time():
    time, signal = distorted_sine()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        harmonic_dbc(time, signal, F0)


def test_hd_nan():
    time, signal = distorted_sine()
    signal[500] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        harmonic_dbc(time, signal, F0)


def test_hd_zero_fundamental():
    time = np.linspace(0, 5 / F0, 5001)
    with pytest.raises(MeasureError, match="fundamental is zero"):
        harmonic_dbc(time, np.full(time.size, 0.9), F0)


# --------------------------------------------------------------------------------------------------
# Power
# --------------------------------------------------------------------------------------------------

def test_power_trapezoid_on_uneven_grid():
    # Nine tenths of the samples fall in the first half, so a plain sample mean reads low.
    time = np.concatenate([np.linspace(0, 0.5, 900, endpoint=False), np.linspace(0.5, 1, 100)])
    current = 1e-3 * (1 + 4 * time)
    assert average_power(time, np.full(time.size, 1.8), current) == pytest.approx(5.4e-3, rel=1e-9)


def test_power_of_sines():
    time = np.linspace(0, 3e-6, 30001)
    phase = 2 * np.pi * F0 * time
    voltage = 1.0 + 0.5 * np.sin(phase)
    current = 2.0 + 0.5 * np.sin(phase)
    assert average_power(time, voltage, current) == pytest.approx(2.125, rel=1e-6)


def test_power_sign_follows_current():
    time = np.linspace(0, 1e-6, 11)
    voltage = np.full(11, 1.8)
    assert average_power(time, voltage, np.full(11, -2e-3)) == pytest.approx(-3.6e-3)
    assert average_power(time, voltage, np.full(11, 2e-3)) == pytest.approx(3.6e-3)


def test_power_length_mismatch():
    with pytest.raises(MeasureError, match="current has"):
        average_power([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], [1.0, 1.0])


# --------------------------------------------------------------------------------------------------
# Settling
# --------------------------------------------------------------------------------------------------

TAU = 100e-9
T_STEP = 1e-6


def step_record(start, final, length=3e-6):
    time = np.arange(0, T_STEP + length, 1e-9)
    decay = np.exp(-np.clip(time - T_STEP, 0, None) / TAU)
    return time, final + (start - final) * decay


def test_settle_rising_exponential():
    time, signal = step_record(0.0, 1.0)
    assert settle_time(time, signal, T_STEP) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settle_falling_exponential():
    time, signal = step_record(1.2, 0.2)
    assert settle_time(time, signal, T_STEP) == pytest.approx(TAU * math.log(500), rel=1e-3)


def test_settle_negative_final():
    time, signal = step_record(0.0, -1.0)
    assert settle_time(time, signal, T_STEP) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settle_tighter_tolerance():
    time, signal = step_record(0.0, 1.0)
    found = settle_time(time, signal, T_STEP, tolerance=1e-3)
    assert found == pytest.approx(TAU * math.log(1000), rel=1e-3)


def test_settle_takes_last_exit():
    time, signal = step_record(0.0, 1.0)
    glitch = (time > T_STEP + 1.5e-6) & (time < T_STEP + 1.52e-6)
    signal[glitch] += 0.05
    assert settle_time(time, signal, T_STEP) == pytest.approx(1.52e-6, abs=2e-9)


def test_settle_never_settles():
    time = np.linspace(0, 3e-6, 3001)
    ringing = 1.0 + 0.1 * np.sin(2 * np.pi * 5e6 * time)
    ringing[-1] = 1.0
    with pytest.raises(MeasureError, match="does not settle"):
        settle_time(time, ringing, 0.0)


def test_settle_start_after_record():
    time, signal = step_record(0.0, 1.0)
    with pytest.raises(MeasureError, match="before t_start"):
        settle_time(time, signal, 5e-6)


def test_settle_to_absolute_band():
    time, signal = step_record(0.0, 0.5)
    found = settle_to(time, signal, T_STEP, 1e-3, 0.5)
    assert found == pytest.approx(TAU * math.log(500), rel=1e-3)


def test_settle_to_falling_and_rising_agree():
    time, rising = step_record(0.0, 0.5)
    _, falling = step_record(1.0, 0.5)
    assert settle_to(time, rising, T_STEP, 1e-3, 0.5) == pytest.approx(
        settle_to(time, falling, T_STEP, 1e-3, 0.5), rel=1e-3)


def test_settle_to_band_twice_as_wide_is_faster():
    time, signal = step_record(0.0, 0.5)
    narrow = settle_to(time, signal, T_STEP, 1e-3, 0.5)
    wide = settle_to(time, signal, T_STEP, 2e-3, 0.5)
    assert narrow - wide == pytest.approx(TAU * math.log(2), rel=1e-3)


def test_settle_to_wrong_final_fails():
    time, signal = step_record(0.0, 0.5)
    with pytest.raises(MeasureError):
        settle_to(time, signal, T_STEP, 1e-3, 0.51)


def test_settle_to_garbled_input_fails():
    time, signal = step_record(0.0, 0.5)
    signal[100] = float("nan")
    with pytest.raises(MeasureError, match="NaN"):
        settle_to(time, signal, T_STEP, 1e-3, 0.5)
    with pytest.raises(MeasureError, match="band"):
        settle_to(time, step_record(0.0, 0.5)[1], T_STEP, 0.0, 0.5)


def test_peak_after_sees_overshoot_only_after_start():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.where(time < 2e-6, 0.9, 0.6) + 0.05 * np.exp(-(time - 5e-6) ** 2 / 1e-13)
    assert peak_after(time, signal, 3e-6) == pytest.approx(0.65, abs=1e-4)
    assert peak_after(time, signal, 0.0) == pytest.approx(0.9, abs=1e-4)


def test_crossings_counts_each_edge():
    time = np.linspace(0, 10e-6, 10001)
    once = np.where(time < 5e-6, 1.8, 0.0)
    glitch = once.copy()
    glitch[(time > 6e-6) & (time < 6.3e-6)] = 1.8
    assert crossings(time, once, 0.9) == 1
    assert crossings(time, glitch, 0.9) == 3
    assert crossings(time, glitch, 0.9, t_start=5.5e-6) == 2
    assert crossings(time, 1.8 - glitch, 0.9) == 3


def test_crossings_garbled_input_fails():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError, match="level"):
        crossings([0.0, 1.0], [0.0, 1.0], float("nan"))


def test_settle_zero_final():
    time, signal = step_record(1.0, 0.0, length=5e-6)
    signal[-1] = 0.0
    with pytest.raises(MeasureError, match="final value is zero"):
        settle_time(time, signal, T_STEP)


# --------------------------------------------------------------------------------------------------
# Window mean
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop", [(1e-6, 3e-6), (2.5e-6, 9.75e-6)])
def test_window_mean_of_a_ramp(start, stop):
    # unevenly spaced points, and window ends that fall between them
    time = np.sort(np.concatenate((np.linspace(0, 10e-6, 37), [4.123e-6, 7.77e-6])))
    signal = 3.0 + 2e5 * time
    assert window_mean(time, signal, start, stop) == pytest.approx(3.0 + 2e5 * (start + stop) / 2,
                                                                   rel=1e-9)


def test_window_mean_takes_only_its_window():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(time < 5e-6, 1.0, 4.0)
    assert window_mean(time, signal, 6e-6, 9e-6) == pytest.approx(4.0)
    assert window_mean(time, signal, 1e-6, 4e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("start, stop, message", [
    (3e-6, 3e-6, "empty"), (4e-6, 2e-6, "empty"), (5e-6, 12e-6, "leaves the record"),
    (-1e-6, 2e-6, "leaves the record"),
])
def test_window_mean_bad_window(start, stop, message):
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match=message):
        window_mean(time, np.ones_like(time), start, stop)


# --------------------------------------------------------------------------------------------------
# Worst case
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.97e6, 1.04e6, 1.01e6], [1.04e6, 1.01e6, 0.97e6]])
def test_worst_both_orders(values):
    assert worst(values, "max") == 1.04e6
    assert worst(values, "min") == 0.97e6
    assert worst(values) == 1.04e6


def test_worst_pair_both_orders():
    assert worst([-45.0, -52.0], "max") == -45.0
    assert worst([-52.0, -45.0], "max") == -45.0
    assert worst([-45.0, -52.0], "min") == -52.0
    assert worst([-52.0, -45.0], "min") == -52.0


@pytest.mark.parametrize("values, key, message", [
    ([], "max", "no values"),
    ([1.0, math.nan], "max", "NaN"),
    ([1.0, 2.0], "worst", "key"),
])
def test_worst_bad_input(values, key, message):
    with pytest.raises(MeasureError, match=message):
        worst(values, key)


# --------------------------------------------------------------------------------------------------
# Trim search
# --------------------------------------------------------------------------------------------------

def table_cutoff(code):
    return 0.9e6 * 1.012 ** code


def test_trim_finds_nearest_code():
    code, found, measured = trim_search(table_cutoff)
    assert code == 9
    assert found == table_cutoff(9)
    assert measured[9] == table_cutoff(9)
    assert 8 in measured and 10 in measured
    assert len(measured) <= 8


def test_trim_other_target():
    code, found, measured = trim_search(table_cutoff, target=1.1e6)
    assert code == 17
    assert found == pytest.approx(1.10233e6, rel=1e-5)
    assert len(measured) <= 8


def test_trim_measures_each_code_once():
    calls = []

    def counted(code):
        calls.append(code)
        return table_cutoff(code)

    trim_search(counted)
    assert len(calls) == len(set(calls))


def test_trim_target_below_range():
    with pytest.raises(MeasureError, match="ran out at code 0"):
        trim_search(table_cutoff, target=0.85e6)


def test_trim_target_above_range():
    with pytest.raises(MeasureError, match="ran out at code 63"):
        trim_search(table_cutoff, target=2.5e6)


def test_trim_non_monotonic():
    def kinked(code):
        return 0.98e6 if code == 11 else table_cutoff(code)

    with pytest.raises(MeasureError, match="does not rise"):
        trim_search(kinked)


def test_trim_falling_table():
    with pytest.raises(MeasureError, match="does not rise"):
        trim_search(lambda code: 1.1e6 * 0.988 ** code)


@pytest.mark.parametrize("bad_code, value", [(15, None), (10, math.nan)])
def test_trim_missing_measure(bad_code, value):
    def patchy(code):
        return value if code == bad_code else table_cutoff(code)

    with pytest.raises(MeasureError, match=f"code {bad_code} is missing"):
        trim_search(patchy)


def test_trim_measure_raises():
    def failing(code):
        if code == 11:
            raise RuntimeError("no crossing")
        return table_cutoff(code)

    with pytest.raises(MeasureError, match="code 11 failed: no crossing"):
        trim_search(failing)
