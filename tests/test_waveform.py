"""wrdata reader tests"""

from pathlib import Path

import numpy as np
import pytest

from mocrel.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_every_column():
    time, columns = read_wrdata(CASES / "wrdata_clock.txt")
    assert list(columns) == ["v(ckp)", "v(ckn)", "i(vdd)"]
    np.testing.assert_allclose(time, np.arange(6) * 156.25e-12, rtol=0, atol=1e-22)
    np.testing.assert_array_equal(columns["v(ckp)"], [0, 0.45, 1.35, 1.8, 1.8, 1.35])
    np.testing.assert_array_equal(columns["v(ckn)"], [1.8, 1.35, 0.45, 0, 0, 0.45])
    assert columns["i(vdd)"][2] == -4.7e-3


def test_returns_requested_vectors_in_order():
    _, columns = read_wrdata(CASES / "wrdata_clock.txt", ["i(vdd)", "V(CKP)"])
    assert list(columns) == ["i(vdd)", "V(CKP)"]
    assert columns["V(CKP)"][3] == 1.8
    assert columns["i(vdd)"][0] == -1.2e-3


def test_accepts_one_name_as_string():
    _, columns = read_wrdata(CASES / "wrdata_clock.txt", "v(ckn)")
    assert list(columns) == ["v(ckn)"]


def test_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)


def test_missing_file():
    with pytest.raises(WaveformError, match=r"wrdata_absent\.txt: no such file"):
        read_wrdata(CASES / "wrdata_absent.txt")


def test_empty_file():
    with pytest.raises(WaveformError, match=r"wrdata_empty\.txt: empty file"):
        read_wrdata(CASES / "wrdata_empty.txt")


def test_header_without_rows():
    with pytest.raises(WaveformError, match=r"wrdata_header_only\.txt: header on line 1 but no data"):
        read_wrdata(CASES / "wrdata_header_only.txt")


def test_missing_vector():
    with pytest.raises(WaveformError, match=r"wrdata_clock\.txt, line 1: no vector v\(out\)"):
        read_wrdata(CASES / "wrdata_clock.txt", ["v(ckp)", "v(out)"])


def test_header_of_numbers():
    with pytest.raises(WaveformError, match=r"wrdata_no_names\.txt, line 1: .*wr_vecnames"):
        read_wrdata(CASES / "wrdata_no_names.txt")


def test_repeated_time_column():
    with pytest.raises(WaveformError, match=r"wrdata_two_scales\.txt, line 1: .*wr_singlescale"):
        read_wrdata(CASES / "wrdata_two_scales.txt")


def test_row_with_missing_field():
    with pytest.raises(WaveformError, match=r"wrdata_short_row\.txt, line 4: 2 fields, expected 3"):
        read_wrdata(CASES / "wrdata_short_row.txt")


def test_non_numeric_field():
    with pytest.raises(WaveformError, match=r"wrdata_text_field\.txt, line 4: field '1\.35000000e\+0O' of v\(ckp\)"):
        read_wrdata(CASES / "wrdata_text_field.txt")


def test_nan_field():
    with pytest.raises(WaveformError, match=r"wrdata_nan\.txt, line 3: v\(ckp\) is nan"):
        read_wrdata(CASES / "wrdata_nan.txt")


def test_time_that_stalls():
    with pytest.raises(WaveformError, match=r"wrdata_time_stalls\.txt, line 5: time .* does not increase"):
        read_wrdata(CASES / "wrdata_time_stalls.txt")


def test_time_that_runs_backwards(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text(" time v(a)\n 0 0\n\n 2e-12 1\n 1e-12 2\n")
    with pytest.raises(WaveformError, match=r"backwards\.txt, line 5: time 1e-12 does not increase from 2e-12"):
        read_wrdata(path)


def test_first_column_must_be_time(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(a)\n 0 0\n 0.1 1\n")
    with pytest.raises(WaveformError, match=r"sweep\.txt, line 1: first column is 'v-sweep'"):
        read_wrdata(path)
