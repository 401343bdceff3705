"""Supply power tests"""

from pathlib import Path

import numpy as np
import pytest

from measure.power import supply_power_mw
from measure.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_ngspice_supply_current():
    data = read_wrdata(str(CASES / "rc_wrdata.dat"), ["i(vdd)"])
    # 0.7 V across 10 kohm delivers 49 uW
    power = supply_power_mw(data["time"], data["i(vdd)"], 0.7, 50e-12, 200e-12)
    assert power == pytest.approx(0.049, rel=1e-6)


def test_sign_follows_source_convention():
    time = np.linspace(0, 1e-9, 11)
    assert supply_power_mw(time, np.full(11, -2e-3), 0.7, 0, 1e-9) == pytest.approx(1.4)
    assert supply_power_mw(time, np.full(11, 2e-3), 0.7, 0, 1e-9) == pytest.approx(-1.4)


def test_trapezoid_with_partial_window():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    current = -np.array([0.0, 2.0, 2.0, 0.0, 0.0]) * 1e-3
    # Ramps of 0.75 mA*ns either side of a flat 2 mA*ns give 3.5 mA*ns in 2 ns
    power = supply_power_mw(time, current, 1.0, 0.5e-9, 2.5e-9)
    assert power == pytest.approx(1.75)


def test_voltage_waveform():
    time = np.linspace(0, 1e-9, 11)
    volts = np.linspace(0.6, 0.8, 11)
    power = supply_power_mw(time, np.full(11, -1e-3), volts, 0, 1e-9)
    assert power == pytest.approx(0.7)


def test_bad_inputs_raise():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -1e-3)
    with pytest.raises(ValueError, match="outside the data"):
        supply_power_mw(time, current, 0.7, 0, 2e-9)
    with pytest.raises(ValueError, match="before stop"):
        supply_power_mw(time, current, 0.7, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError, match="required"):
        supply_power_mw(time, current, 0.7, None, 1e-9)
    with pytest.raises(ValueError, match="samples"):
        supply_power_mw(time, current[:5], 0.7, 0, 1e-9)
    with pytest.raises(ValueError, match="NaN"):
        supply_power_mw(time, np.where(time > 5e-10, np.nan, current), 0.7, 0, 1e-9)
    with pytest.raises(ValueError, match="volts"):
        supply_power_mw(time, current, float("nan"), 0, 1e-9)
    with pytest.raises(ValueError, match="volts has 3"):
        supply_power_mw(time, current, [0.7, 0.7, 0.7], 0, 1e-9)
