"""Raw file reader tests."""

import numpy
import pytest

from ferband_meas import MeasureError, edges, power
from ferband_meas.rawfile import read_raw

NAMES = ["time", "v(in)", "v(out)", "v(vdd)", "i(vdd)", "i(vin)"]
POINTS = 432
ROW = 8 * len(NAMES)


def header_and_data(path, marker):
    """Split a raw file after its marker line."""
    data = path.read_bytes()
    cut = data.index(marker) + len(marker)
    return data[:cut], data[cut:]


def test_binary_names_and_points(raw_files):
    waves = read_raw(raw_files["binary"])
    assert list(waves) == NAMES
    assert all(wave.size == POINTS for wave in waves.values())
    assert numpy.all(numpy.diff(waves["time"]) >= 0)


def test_ascii_matches_binary(raw_files):
    binary = read_raw(raw_files["binary"])
    text = read_raw(raw_files["ascii"])
    assert list(text) == NAMES
    for name in NAMES:
        assert numpy.allclose(text[name], binary[name], rtol=1e-12, atol=1e-20)


def test_known_circuit_values(raw_files):
    waves = read_raw(raw_files["binary"])
    assert numpy.allclose(waves["v(vdd)"], 1.2)
    # delivering supply: negative i(vdd)
    assert waves["i(vdd)"][0] == pytest.approx(-1.2 / 11e3, rel=1e-9, abs=0)
    assert waves["v(out)"][0] == pytest.approx(1.2 / 11, rel=1e-9)


def test_pulse_frequency_from_file(raw_files):
    waves = read_raw(raw_files["ascii"])
    rise = edges.crossings(waves["time"], waves["v(in)"], 0.6, "rise")
    fall = edges.crossings(waves["time"], waves["v(in)"], 0.6, "fall")
    assert rise * 1e9 == pytest.approx([1.05, 11.05], rel=1e-9)
    assert fall * 1e9 == pytest.approx([6.05, 16.05], rel=1e-9)
    assert edges.frequency(waves["time"], waves["v(in)"], 0.6) == pytest.approx(100e6, rel=1e-9)


def test_supply_power_from_file(raw_files):
    waves = read_raw(raw_files["binary"])
    milliwatts = power.average_power_mw(waves["time"], waves["i(vdd)"], 1.2, 0.0, 0.9e-9)
    assert milliwatts == pytest.approx(1.2 * 1.2 / 11e3 * 1e3, rel=1e-9)


def test_binary_cut_short(raw_files, tmp_path):
    header, data = header_and_data(raw_files["binary"], b"Binary:\n")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(header + data[: 100 * ROW + 20])
    with pytest.raises(MeasureError, match=r"432 points, found 100"):
        read_raw(cut)


def test_ascii_cut_short(raw_files, tmp_path):
    header, data = header_and_data(raw_files["ascii"], b"Values:\n")
    values = data.decode().split("\n\n")
    cut = tmp_path / "cut.raw"
    cut.write_text(header.decode() + "\n\n".join(values[:250]) + "\n\t0.5")
    with pytest.raises(MeasureError, match=r"432 points, found 250"):
        read_raw(cut)


def test_header_cut_short(raw_files, tmp_path):
    header, _ = header_and_data(raw_files["binary"], b"Binary:\n")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(header[:120])
    with pytest.raises(MeasureError, match="no Binary: or Values:"):
        read_raw(cut)


def test_point_count_above_data(raw_files, tmp_path):
    data = raw_files["binary"].read_bytes().replace(b"No. Points: 432", b"No. Points: 500")
    wrong = tmp_path / "wrong.raw"
    wrong.write_bytes(data)
    with pytest.raises(MeasureError, match=r"500 points, found 432"):
        read_raw(wrong)


def test_garbled_ascii_value(raw_files, tmp_path):
    text = raw_files["ascii"].read_text()
    head, body = text.split("Values:\n")
    body = body.replace("1.200000000000000e+00", "1.2O0000000000000e+00", 1)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(head + "Values:\n" + body)
    with pytest.raises(MeasureError, match="garbled value"):
        read_raw(garbled)


def test_nan_in_binary(raw_files, tmp_path):
    header, data = header_and_data(raw_files["binary"], b"Binary:\n")
    table = numpy.frombuffer(data, dtype="<f8").reshape(POINTS, len(NAMES)).copy()
    table[200, 2] = numpy.nan
    bad = tmp_path / "nan.raw"
    bad.write_bytes(header + table.tobytes())
    with pytest.raises(MeasureError, match=r"v\(out\) is nan at point 200"):
        read_raw(bad)


def test_time_backwards(raw_files, tmp_path):
    header, data = header_and_data(raw_files["binary"], b"Binary:\n")
    table = numpy.frombuffer(data, dtype="<f8").reshape(POINTS, len(NAMES)).copy()
    table[[50, 51], 0] = table[[51, 50], 0]
    bad = tmp_path / "backwards.raw"
    bad.write_bytes(header + table.tobytes())
    with pytest.raises(MeasureError, match="time runs backwards at point 51"):
        read_raw(bad)


def test_complex_refused(raw_files, tmp_path):
    data = raw_files["ascii"].read_bytes().replace(b"Flags: real", b"Flags: complex")
    bad = tmp_path / "complex.raw"
    bad.write_bytes(data)
    with pytest.raises(MeasureError, match="complex data not supported"):
        read_raw(bad)


def test_two_plots_refused(raw_files, tmp_path):
    data = raw_files["binary"].read_bytes()
    bad = tmp_path / "two.raw"
    bad.write_bytes(data + data)
    with pytest.raises(MeasureError, match="more than one plot"):
        read_raw(bad)


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(empty)
