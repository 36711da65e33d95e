from pathlib import Path

import numpy as np
import pytest

from pewter_arcs.raw import RawError, read_raw

CASE = Path(__file__).parent / "cases" / "rc_small.raw"


def test_reads_rc_step():
    waves = read_raw(CASE)
    assert waves.names == ["time", "v(in)", "v(out)", "i(vin)"]
    time = waves.time
    assert time[0] == 0 and time[-1] == pytest.approx(100e-12)
    # the source is 0 before 10 ps and 0.7 V after 20 ps
    assert np.interp(5e-12, time, waves["v(in)"]) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(50e-12, time, waves["V(IN)"]) == pytest.approx(0.7, abs=1e-9)
    # RC = 10 ps: 30 ps after the ramp's end the output is past 90% and below the input
    out = np.interp(50e-12, time, waves["v(out)"])
    assert 0.63 < out < 0.7


def test_truncated_file_fails(tmp_path):
    blob = CASE.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:-40])
    with pytest.raises(RawError, match="truncated"):
        read_raw(cut)


def test_garbled_header_fails(tmp_path):
    blob = CASE.read_bytes().replace(b"No. Points:", b"No. Pints:")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob)
    with pytest.raises(RawError, match="count"):
        read_raw(garbled)


def test_ascii_or_missing_fails(tmp_path):
    ascii_file = tmp_path / "ascii.raw"
    ascii_file.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nValues:\n0 0\n")
    with pytest.raises(RawError, match="Binary"):
        read_raw(ascii_file)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "none.raw")


def test_unknown_vector_fails():
    with pytest.raises(RawError, match="no vector"):
        read_raw(CASE)["v(nowhere)"]
