import numpy as np
import pytest

import waveform


def square(freq, duty, cycles=10, points=2000):
    time = np.linspace(0, cycles / freq, cycles * points)
    phase = (time * freq) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0) + 0.0 * time


def test_frequency_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.35 + 0.3 * np.sin(2 * np.pi * 2.5e9 * time)
    assert waveform.frequency(time, value, 0.35) == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_not_halved_or_doubled():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 1e9 * time)
    freq = waveform.frequency(time, value, 0.0)
    assert 0.9e9 < freq < 1.1e9


def test_duty_cycle_and_edge_direction():
    time, value = square(1e9, 0.3)
    assert waveform.duty_cycle(time, value, 0.35) == pytest.approx(0.3, abs=2e-3)
    assert waveform.duty_cycle(time, 0.7 - value, 0.35) == pytest.approx(0.7, abs=2e-3)


def test_rising_and_falling_crossings_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(waveform.crossings(time, value, 0.5, rising=True)) == [0.5, 2.5]
    assert list(waveform.crossings(time, value, 0.5, rising=False)) == [1.5]


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.frequency([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(waveform.WaveformError):
        waveform.frequency([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(waveform.WaveformError):
        waveform.frequency(np.linspace(0, 1, 10), np.zeros(10), 0.5)
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(tmp_path / "absent.txt", ["time"])
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1 x\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(bad, ["time", "v(a)"])


def test_read_table(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n")
    table = waveform.read_table(path, ["time", "v(a)"])
    assert table["v(a)"][1] == pytest.approx(0.2)
