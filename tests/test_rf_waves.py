"""Waveform reader and Fourier sums."""

import math

import numpy as np
import pytest

from cases import rf_waves as cases
from pegab.rf import waves

FREQUENCY = cases.FREQUENCY


def refused(path, pattern, names=()):
    with pytest.raises(waves.WaveError, match=pattern) as caught:
        waves.read(path, names)
    print(f"refused: {caught.value}", flush=True)


def table(path, text):
    path.write_text(text)
    return path


# reading

def test_reads_what_wrdata_writes(tmp_path):
    time = cases.steps(50e-9, 0.1e-9)
    vout = cases.sine(time, 0.5)
    record = waves.read(cases.write(tmp_path / "run.dat", time, {"vout": vout, "v(b)": -vout}), ["vout", "V(B)"])
    print(f"{record.path.name}: {len(record.time)} rows, vectors {list(record.vectors)}", flush=True)
    assert np.allclose(record.time, time, rtol=1e-11)
    assert np.allclose(record["vout"], vout, atol=1e-12)
    assert np.allclose(record["v(b)"], -vout, atol=1e-12)
    assert "vout" in record and "vin" not in record


def test_missing_file_fails(tmp_path):
    refused(tmp_path / "absent.dat", "no such file")


def test_empty_file_fails(tmp_path):
    refused(table(tmp_path / "empty.dat", "\n \n"), "empty file")


def test_header_without_rows_fails(tmp_path):
    refused(table(tmp_path / "header.dat", " time  vout\n"), "0 data rows")


def test_header_lacking_a_vector_fails(tmp_path):
    path = cases.write(tmp_path / "run.dat", cases.steps(20e-9, 0.1e-9), {"vout": 0.0})
    refused(path, "lacks vin", ["vout", "vin"])


def test_header_without_time_fails(tmp_path):
    refused(table(tmp_path / "run.dat", " vout  vin\n 1 2\n 3 4\n"), "not time")


def test_non_numeric_row_fails(tmp_path):
    refused(table(tmp_path / "run.dat", " time vout\n 0 1\n 1e-9 abc\n 2e-9 1\n"), r"run.dat:3: not a number")


def test_short_row_fails(tmp_path):
    refused(table(tmp_path / "run.dat", " time vout vin\n 0 1 2\n 1e-9 1\n 2e-9 1 2\n"), r"run.dat:3: 2 fields")


def test_value_that_is_not_finite_fails(tmp_path):
    refused(table(tmp_path / "run.dat", " time vout\n 0 1\n 1e-9 nan\n 2e-9 1\n"), "not finite")


@pytest.mark.parametrize("second", ["0", "-1e-9"])
def test_time_that_does_not_increase_fails(tmp_path, second):
    refused(table(tmp_path / "run.dat", f" time vout\n 0 1\n {second} 1\n 2e-9 1\n"), r"run.dat:3: time .* does not increase")


def test_vector_missing_from_a_record_fails(tmp_path):
    record = waves.read(cases.write(tmp_path / "run.dat", cases.steps(20e-9, 0.1e-9), {"vout": 0.0}))
    with pytest.raises(waves.WaveError, match="no vector 'iin'"):
        record["iin"]


# Fourier sums

def test_sine_into_a_resistor_by_hand(tmp_path):
    time = cases.steps(30 * cases.PERIOD, cases.PERIOD / 200)
    voltage = 1.2 + cases.sine(time, 1.0, phase=0.7) + cases.sine(time, 0.3, 2 * FREQUENCY)

    # 1 V peak into 50 ohm is 1 / (2 * 50) = 10 mW
    power = waves.resistor_power(time, voltage, 50.0, FREQUENCY, 10)
    print(f"1 V peak into 50 ohm: {power * 1e3:.6f} mW, {waves.dbm(power):.6f} dBm", flush=True)
    assert power == pytest.approx(10e-3, rel=3e-4)
    assert waves.dbm(power) == pytest.approx(10.0, abs=1e-3)


def test_port_power_by_hand():
    time = cases.steps(30 * cases.PERIOD, cases.PERIOD / 200)
    voltage = 0.4 + cases.sine(time, 0.8)
    current = 1e-3 + cases.sine(time, 5e-3, phase=-math.radians(60))

    # 0.5 * 0.8 V * 5 mA * cos 60 degrees
    power = waves.port_power(time, voltage, current, FREQUENCY, 10)
    print(f"port power {power * 1e3:.6f} mW", flush=True)
    assert power == pytest.approx(0.5 * 0.8 * 5e-3 * 0.5, rel=3e-4)


def test_dc_mean_and_harmonic():
    time = cases.steps(30 * cases.PERIOD, cases.PERIOD / 150)
    values = 0.9 + cases.sine(time, 1.0) + cases.sine(time, 0.05, 3 * FREQUENCY, 1.0)
    mean = waves.mean(time, values, FREQUENCY, 10)
    third = waves.amplitude(time, values, 3 * FREQUENCY, 10, base=FREQUENCY)
    print(f"mean {mean:.6f} V, third harmonic {third * 1e3:.4f} mV", flush=True)
    assert mean == pytest.approx(0.9, abs=1e-4)
    assert third == pytest.approx(0.05, rel=1e-3)


def test_phase_of_a_sine():
    time = cases.steps(20 * cases.PERIOD, cases.PERIOD / 100)
    phasor = waves.phasor(time, cases.sine(time, 2.0), FREQUENCY, 10)
    assert phasor == pytest.approx(-2j, abs=2e-3)


def test_record_shorter_than_the_window_fails():
    time = cases.steps(9.5 * cases.PERIOD, cases.PERIOD / 50)
    with pytest.raises(waves.WaveError, match="holds 9.500 periods") as caught:
        waves.amplitude(time, cases.sine(time, 1.0), FREQUENCY, 10)
    print(f"refused: {caught.value}", flush=True)


def test_frequency_off_the_window_fails():
    time = cases.steps(20 * cases.PERIOD, cases.PERIOD / 50)
    with pytest.raises(waves.WaveError, match="whole number of periods"):
        waves.amplitude(time, cases.sine(time, 1.0), 1.5 * FREQUENCY, 10, base=FREQUENCY)


def test_power_that_is_not_positive_has_no_dbm():
    with pytest.raises(waves.WaveError, match="not positive"):
        waves.dbm(-1e-3)


def test_amplitude_per_period_and_drift():
    time = cases.steps(20 * cases.PERIOD, cases.PERIOD / 100)
    growth = 0.01
    values = cases.sine(time, 1.0) * (1 + growth * time / cases.PERIOD)
    starts = cases.PERIOD * np.arange(3)
    amplitudes = waves.period_amplitudes(time, values, FREQUENCY, starts)
    print(f"amplitudes {amplitudes}", flush=True)
    assert amplitudes == pytest.approx(1 + growth * (np.arange(3) + 0.5), rel=1e-3)

    # first and last period of a 10-period window, 9 periods apart
    drift = waves.drift_db(time, values, FREQUENCY, 10)
    assert drift == pytest.approx(20 * math.log10((1 + growth * 19.5) / (1 + growth * 10.5)), abs=2e-3)
