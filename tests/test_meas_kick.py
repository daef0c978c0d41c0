"""Ring-down after a kick: known decays, a growing ring, slow tails and broken records."""
import numpy as np
import pytest

from meas import MeasureError, kick, wrdata

EARLY = (1.2e-9, 4e-9)
LATE = (16e-9, 21e-9)


def record(envelope, frequency=14e9, tail=0.0):
    time = np.arange(0, 21e-9 + 1e-15, 2e-12)
    values = envelope(time) * np.sin(2 * np.pi * frequency * time) + tail * (1 - np.exp(-time / 300e-9))
    return time, values


def test_known_decay():
    # a 2 ns time constant falls by 14.8 ns / 2 ns = 7.4 nepers between the windows' starts
    time, values = record(lambda t: np.exp(-t / 2e-9))
    result = kick.measure(time, values, "out", EARLY, LATE)
    assert result["ringdown_out_db"] == pytest.approx(20 * np.log10(np.e) * (16 - 1.2) / 2, abs=0.3)
    assert result["ring_out_mv"] == pytest.approx(1e3 * np.exp(-1.2 / 2), rel=0.05)


def test_slow_decay_reads_less_than_fast():
    slow = kick.measure(*record(lambda t: np.exp(-t / 4e-9)), "out", EARLY, LATE)["ringdown_out_db"]
    fast = kick.measure(*record(lambda t: np.exp(-t / 2e-9)), "out", EARLY, LATE)["ringdown_out_db"]
    assert fast == pytest.approx(2 * slow, rel=0.05)


def test_growing_ring_is_negative():
    result = kick.measure(*record(lambda t: 1e-3 * np.exp(t / 5e-9)), "out", EARLY, LATE)
    assert result["ringdown_out_db"] < -20


def test_slow_bias_tail_is_not_ringing():
    result = kick.measure(*record(lambda t: np.exp(-t / 1e-9), tail=0.2), "out", EARLY, LATE)
    assert result["ringdown_out_db"] > 60


def test_no_kick_fails():
    with pytest.raises(MeasureError, match="did not reach"):
        kick.measure(*record(lambda t: 0 * t), "out", EARLY, LATE)


def test_short_record_fails():
    time, values = record(lambda t: np.exp(-t / 2e-9))
    with pytest.raises(MeasureError, match="short of the windows"):
        kick.measure(time[time < 18e-9], values[time < 18e-9], "out", EARLY, LATE)


def test_windows_out_of_order_fail():
    with pytest.raises(MeasureError, match="after the early one"):
        kick.measure(*record(lambda t: np.exp(-t / 2e-9)), "out", LATE, EARLY)


def test_file_round_trip_and_missing_vector(tmp_path):
    time, values = record(lambda t: np.exp(-t / 2e-9))
    path = tmp_path / "kick.txt"
    wrdata.write(path, "time", {"time": time, "vout": values, "vin": 0.1 * values})
    result = kick.measure_file(path, EARLY, LATE)
    assert result["ringdown_in_db"] == pytest.approx(result["ringdown_out_db"], abs=0.01)
    wrdata.write(path, "time", {"time": time, "vout": values})
    with pytest.raises(MeasureError, match="no vector vin"):
        kick.measure_file(path, EARLY, LATE)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert kick.main([str(tmp_path / "absent.txt"), "--early", "1.2n,4n", "--late", "16n,21n"]) == 1
    assert "meas.kick" in capsys.readouterr().err
