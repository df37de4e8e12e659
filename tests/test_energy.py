import pytest

from wadi.energy import supply_energy
from wadi.waves import WaveError


def test_constant_power():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    volts = [1.8] * 4
    amps = [1e-3] * 4
    # 1.8 mW for 2 ns is 3.6 pJ
    assert supply_energy(times, volts, amps, 0.5e-9, 2.5e-9) == pytest.approx(3.6e-12)


def test_triangle_pulse_and_window():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    volts = [1.0] * 4
    amps = [0.0, 2e-3, 0.0, 0.0]
    assert supply_energy(times, volts, amps, 0.0, 3e-9) == pytest.approx(2e-12)
    assert supply_energy(times, volts, amps, 0.0, 1e-9) == pytest.approx(1e-12)


def test_window_outside_the_run_fails():
    times = [0.0, 1e-9]
    with pytest.raises(WaveError):
        supply_energy(times, [1.0, 1.0], [1.0, 1.0], 0.0, 2e-9)
    with pytest.raises(WaveError):
        supply_energy(times, [1.0, 1.0], [1.0, 1.0], 1e-9, 0.5e-9)
