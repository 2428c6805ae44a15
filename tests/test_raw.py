import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.raw import RawError, read

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def scratch(tmp_path):
    def copy(name, edit):
        content = (CASES / name).read_bytes()
        path = tmp_path / name
        path.write_bytes(edit(content))
        return path
    return copy


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
def test_transient(name):
    raw = read(CASES / name)
    assert raw.plotname == "Transient Analysis"
    assert raw.names == ["time", "v(in)", "v(out)", "i(vcc)", "v(x1.mid)"]
    assert raw.points == 73
    assert raw.time[0] == 0.0
    assert raw.time[-1] == pytest.approx(2e-9)
    assert raw.vector("i(vcc)") == pytest.approx(np.full(73, -1e-3))
    assert raw.vector("in").max() == pytest.approx(1.0)

    # the divider's ends hold the middle node at their mean
    mid = raw.vector("x1.mid")
    assert mid == pytest.approx((raw.vector("in") + raw.vector("out")) / 2, abs=1e-9)


def test_binary_and_ascii_agree():
    binary = read(CASES / "rc_tran.raw")
    ascii_ = read(CASES / "rc_tran_ascii.raw")
    for name in binary.names:
        assert ascii_.vector(name) == pytest.approx(binary.vector(name), rel=1e-13, abs=1e-25)


@pytest.mark.parametrize("query", ["v(x1.mid)", "V(X1.MID)", "x1.mid", "X1.Mid", " v( x1.mid ) "])
def test_voltage_names(query):
    raw = read(CASES / "rc_tran.raw")
    assert raw.vector(query) is raw.vector("v(x1.mid)")


@pytest.mark.parametrize("query", ["i(vcc)", "I(Vcc)", "vcc#branch"])
def test_current_names(query):
    raw = read(CASES / "rc_tran.raw")
    assert raw.vector(query) is raw.vector("i(vcc)")


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_complex(name):
    raw = read(CASES / name)
    assert raw.is_complex
    assert raw.plotname == "AC Analysis"
    frequency = raw.time
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e7)
    assert frequency[-1] == pytest.approx(1e10)
    corner = 1 / (2 * np.pi * 1e3 * 1e-12)
    expected = 1 / (1 + 1j * frequency / corner)
    assert raw.vector("out") == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name", ["multi.raw", "multi_ascii.raw"])
def test_last_plot_of_several(name):
    raw = read(CASES / name)
    assert raw.plotname == "Transient Analysis"
    assert raw.names == ["time", "v(in)", "v(out)", "i(vin)"]
    assert raw.points == 59
    assert raw.time[-1] == pytest.approx(1e-9)
    sine = np.sin(2 * np.pi * 1e9 * raw.time)
    assert raw.vector("in") == pytest.approx(sine, abs=1e-9)


def test_run_end_check():
    raw = read(CASES / "rc_tran.raw")
    raw.require_end(2e-9)
    with pytest.raises(RawError):
        raw.require_end(3e-9)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read(tmp_path / "absent.raw")


def test_empty_file(scratch):
    with pytest.raises(RawError):
        read(scratch("rc_tran.raw", lambda content: b""))


def test_missing_vector():
    raw = read(CASES / "rc_tran.raw")
    with pytest.raises(RawError, match="x1.nowhere"):
        raw.vector("v(x1.nowhere)")
    assert not raw.has("x1.nowhere")


@pytest.mark.parametrize("cut", [1, 8, 5 * 8, 100, 2000])
def test_truncated_binary(scratch, cut):
    path = scratch("rc_tran.raw", lambda content: content[:-cut])
    with pytest.raises(RawError, match="cut off"):
        read(path)


@pytest.mark.parametrize("cut", [2, 4, 100, 3000])
def test_truncated_ascii(scratch, cut):
    path = scratch("rc_tran_ascii.raw", lambda content: content[:-cut])
    with pytest.raises(RawError, match="cut off"):
        read(path)


def test_batch_ascii_cut_by_one_byte(scratch):
    with pytest.raises(RawError, match="cut off"):
        read(scratch("multi_ascii.raw", lambda content: content[:-1]))


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
def test_cut_inside_the_header(scratch, name):
    path = scratch(name, lambda content: content[:content.index(b"Variables:") + 30])
    with pytest.raises(RawError, match="cut off"):
        read(path)


@pytest.mark.parametrize("name", ["multi.raw", "multi_ascii.raw"])
def test_truncated_last_plot_is_not_replaced_by_an_earlier_one(scratch, name):
    path = scratch(name, lambda content: content[:-50])
    with pytest.raises(RawError):
        read(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 5", b"No. Variables: five"),
    (b"No. Variables: 5", b"No. Varaibles: 5"),
    (b"Flags: real", b"Flags: reel"),
    (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage"),
    (b"\t2\tv(out)\tvoltage", b"\t2\tv(out)"),
    (b"Plotname: Transient Analysis\n", b""),
    (b"No. Points: 73", b"No. Points: 0"),
    (b"No. Points: 73", b"No. Points: 72"),
    (b"No. Points: 73", b"No. Points: 74"),
    (b"Variables:\n", b"Variables:\n\tnot a line\n"),
])
@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
def test_garbled_header(scratch, name, old, new):
    def edit(content):
        assert old in content
        return content.replace(old, new, 1)
    with pytest.raises(RawError):
        read(scratch(name, edit))


@pytest.mark.parametrize("old, new", [
    (b"\t-1.000000000000000e-03\n", b"\t-1.0000000000000x0e-03\n"),
    (b"\t-1.000000000000000e-03\n", b"\tnan\n"),
    (b"\t-1.000000000000000e-03\n", b"\t-1.000000000000000e-03\n\t1.0\n"),
    (b" 1\t1.000000000000000e-13\n", b" 4\t1.000000000000000e-13\n"),
])
def test_garbled_ascii_value(scratch, old, new):
    def edit(content):
        assert old in content
        return content.replace(old, new, 1)
    with pytest.raises(RawError):
        read(scratch("rc_tran_ascii.raw", edit))


def test_garbled_binary_value(scratch):
    def edit(content):
        start = content.index(b"Binary:\n") + len(b"Binary:\n")
        data = bytearray(content)
        data[start + 5 * 8 * 10 + 8:start + 5 * 8 * 10 + 16] = np.float64(np.nan).tobytes()
        return bytes(data)
    with pytest.raises(RawError, match="non-finite"):
        read(scratch("rc_tran.raw", edit))


def test_time_running_backward(scratch):
    def edit(content):
        start = content.index(b"Binary:\n") + len(b"Binary:\n")
        data = bytearray(content)
        data[start + 5 * 8 * 10:start + 5 * 8 * 10 + 8] = np.float64(1.0).tobytes()
        return bytes(data)
    with pytest.raises(RawError, match="backward"):
        read(scratch("rc_tran.raw", edit))


def test_trailing_bytes(scratch):
    with pytest.raises(RawError, match="after the last point"):
        read(scratch("rc_tran.raw", lambda content: content + b"\x00" * 40))


def test_copies_are_read_whole(tmp_path):
    path = tmp_path / "copy.raw"
    shutil.copy(CASES / "multi.raw", path)
    assert read(path).points == 59


def test_vectors_are_read_only():
    raw = read(CASES / "rc_tran.raw")
    with pytest.raises(ValueError):
        raw.vector("out")[0] = 1.0
