"""Tests of the readers behind the datasheet plots."""

import numpy as np
import pytest

from kosa_pulse.plots import PlotError, pulse_mv, read_enc, read_waveform


def test_pulse_against_its_own_rest_level(tmp_path):
    time = np.linspace(0, 14e-6, 1401)
    value = np.where(time < 8e-6, 0.43, 0.43 - 0.13 * np.exp(-(time - 8e-6) / 1e-6))
    path = tmp_path / "sh_pulse_1640.txt"
    np.savetxt(path, np.column_stack([time, value]))
    time_read, value_read = read_waveform(path)
    time_us, pulse = pulse_mv(time_read, value_read)
    print(f"pulse from {pulse.max():.1f} to {pulse.min():.1f} mV")
    assert time_us[0] == pytest.approx(-8.0)
    assert pulse.max() == pytest.approx(0.0, abs=1e-9)
    assert pulse.min() == pytest.approx(-130.0, rel=1e-6)


def test_waveform_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(PlotError):
        read_waveform(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.43\n1e-9 nan?\n")
    with pytest.raises(PlotError):
        read_waveform(garbled)
    not_finite = tmp_path / "not_finite.txt"
    not_finite.write_text("0 0.43\n1e-9 nan\n")
    with pytest.raises(PlotError):
        read_waveform(not_finite)
    single = tmp_path / "single.txt"
    single.write_text("0 0.43\n")
    with pytest.raises(PlotError):
        read_waveform(single)
    reversed_time = tmp_path / "reversed.txt"
    reversed_time.write_text("1e-6 0.43\n0 0.42\n")
    with pytest.raises(PlotError):
        read_waveform(reversed_time)


def test_pulse_without_rest_level_fails():
    time = np.linspace(9e-6, 14e-6, 11)
    with pytest.raises(PlotError):
        pulse_mv(time, np.full_like(time, 0.43))


def test_enc_by_corner_and_temperature(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(
        "row,where,value,unit,netlist\n"
        "enc,tt temp=0,42.2,e rms,schematic\n"
        "enc,slow_cold temp=70,54.7,e rms,schematic\n"
        "enc_stretch,tt temp=0,42.2,e rms,schematic\n"
    )
    enc = read_enc(values)
    print(f"enc: {enc}")
    assert enc == {("tt", 0.0): 42.2, ("slow_cold", 70.0): 54.7}


def test_enc_missing_or_garbled_fails(tmp_path):
    with pytest.raises(PlotError):
        read_enc(tmp_path / "absent.csv")
    no_row = tmp_path / "no_row.csv"
    no_row.write_text("row,where,value,unit,netlist\nsensitivity,tt,495,mV/fC,schematic\n")
    with pytest.raises(PlotError):
        read_enc(no_row)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nenc,tt temp=27,n/a,e rms,schematic\n")
    with pytest.raises(PlotError):
        read_enc(garbled)
    no_temperature = tmp_path / "no_temperature.csv"
    no_temperature.write_text("row,where,value,unit,netlist\nenc,tt,45.8,e rms,schematic\n")
    with pytest.raises(PlotError):
        read_enc(no_temperature)
