from pathlib import Path

import pytest

from kirlo.params import ParamError, SensorParams, load_sensor

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def sensor(**changes):
    values = dict(nominal_pf=2.0, span_pf=0.5, clock_mhz=1.0, cycles=1024, parasitic_pf=1.5)
    values.update(changes)
    return SensorParams(**values)


def test_default_sensor():
    default = load_sensor(ROOT / "sensors" / "default.toml")
    assert default == sensor()
    assert default.phase_ns == 450.0


def test_span_within_trim_range():
    sensor(span_pf=2.0)
    with pytest.raises(ParamError, match=r"span_pf = 2\.005 .*up to 2 pF"):
        sensor(span_pf=2.005)
    with pytest.raises(ParamError, match=r"span_pf = 0"):
        sensor(span_pf=0)


def test_cycles():
    sensor(cycles=2)
    for cycles in (1, 0, 2.0, True):
        with pytest.raises(ParamError, match=r"cycles = "):
            sensor(cycles=cycles)


def test_clock_leaves_time_for_phases():
    assert sensor(clock_mhz=3.333).phase_ns > 100
    with pytest.raises(ParamError, match=r"clock_mhz = 3\.34 .*up to 3\.33 MHz"):
        sensor(clock_mhz=3.34)
    with pytest.raises(ParamError, match=r"clock_mhz = 0"):
        sensor(clock_mhz=0)


def test_numbers_only():
    with pytest.raises(ParamError, match=r"nominal_pf = '2'"):
        sensor(nominal_pf="2")


def test_missing_file(tmp_path):
    with pytest.raises(ParamError, match="no sensor description"):
        load_sensor(tmp_path / "absent.toml")


def test_garbled_file():
    with pytest.raises(ParamError, match="cannot read"):
        load_sensor(CASES / "sensor_garbled.toml")


def test_unknown_and_missing_keys():
    with pytest.raises(ParamError, match="unknown keys clock; missing keys clock_mhz"):
        load_sensor(CASES / "sensor_keys.toml")
