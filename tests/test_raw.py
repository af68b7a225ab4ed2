import numpy as np
import pytest
from rawfile import ngspice

from vband import raw


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    ngspice("rc_raw.sp", folder)
    return folder


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_reads_every_plot(rc_run, form):
    plots = raw.read(rc_run / f"{form}.raw")
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis", "SP Analysis"]
    tran, ac, sp = plots
    assert tran.flags == "real" and ac.flags == "complex"
    assert tran.title == "rc low pass for the raw reader"
    assert tran.names == ["time", "v(out)", "i(v1)"]

    time = tran.get("time")
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9)
    assert np.all(np.diff(time) > 0)
    assert np.array_equal(tran.get("v(out)"), tran.get("OUT"))
    assert np.array_equal(tran.get("i(v1)"), tran.get("V1#branch"))

    # a 1 kohm and 1 pF pole at 159 MHz
    freq = ac.get("frequency")
    assert freq.dtype == float and freq[0] == pytest.approx(1e6)
    pole = 1 / (2 * np.pi * 1e3 * 1e-12)
    assert ac.get("v(out)")[0] == pytest.approx(1 / (1 + 1j * freq[0] / pole), rel=1e-3)

    assert sp.get("S_2_1").dtype == complex
    assert len(sp.get("s_1_1")) == 11


def test_binary_and_ascii_agree(rc_run):
    for binary, ascii in zip(raw.read(rc_run / "binary.raw"), raw.read(rc_run / "ascii.raw")):
        assert binary.names == ascii.names
        for name in binary.names:
            assert np.allclose(binary.get(name), ascii.get(name), rtol=1e-13, atol=0)


def test_missing_vector(rc_run):
    tran = raw.read(rc_run / "binary.raw")[0]
    with pytest.raises(raw.RawError, match="no vector 'v\\(in\\)'"):
        tran.get("v(in)")
    with pytest.raises(raw.RawError, match="no plot holds"):
        raw.find(raw.read(rc_run / "binary.raw"), "v(nothing)")


def _cut(source, target, size):
    target.write_bytes(source.read_bytes()[:size])
    return target


def test_truncated_binary(rc_run, tmp_path):
    blob = (rc_run / "binary.raw").read_bytes()
    first_data = blob.index(b"Binary:\n") + len(b"Binary:\n")

    # inside the first block, at a point boundary and off it
    for size in (first_data + 3 * 8 * 100, first_data + 3 * 8 * 100 + 5, first_data):
        with pytest.raises(raw.RawError, match="truncated"):
            raw.read(_cut(rc_run / "binary.raw", tmp_path / "cut.raw", size))

    # the last plot one byte short
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(_cut(rc_run / "binary.raw", tmp_path / "cut.raw", len(blob) - 1))

    # inside a later header
    second = blob.index(b"Title:", first_data)
    with pytest.raises(raw.RawError):
        raw.read(_cut(rc_run / "binary.raw", tmp_path / "cut.raw", second + 60))


def test_truncated_ascii(rc_run, tmp_path):
    text = (rc_run / "ascii.raw").read_bytes()
    first_values = text.index(b"Values:\n")
    second = text.index(b"Title:", first_values)

    # whole lines lost, a point cut short, and the last number cut
    for size in (second - 200, second - 30, len(text) - 10, len(text) - 4):
        with pytest.raises(raw.RawError, match="truncated|garbled|more values"):
            raw.read(_cut(rc_run / "ascii.raw", tmp_path / "cut.raw", size))

    raw.read(_cut(rc_run / "ascii.raw", tmp_path / "whole.raw", len(text)))


def test_missing_empty_and_garbled(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty"):
        raw.read(tmp_path / "empty.raw")
    (tmp_path / "text.raw").write_text("this is not a raw file\nat all\n")
    with pytest.raises(raw.RawError, match="cannot parse|cut off"):
        raw.read(tmp_path / "text.raw")
    (tmp_path / "count.raw").write_text(
        "Title: x\nPlotname: p\nFlags: real\nNo. Variables: 3\nNo. Points: 1\n"
        "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\t1\n\n")
    with pytest.raises(raw.RawError, match="3 variables, lists 2"):
        raw.read(tmp_path / "count.raw")
    (tmp_path / "flags.raw").write_text(
        "Title: x\nPlotname: p\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0\n\n")
    with pytest.raises(raw.RawError, match="lacks 'flags'"):
        raw.read(tmp_path / "flags.raw")
    (tmp_path / "nan.raw").write_text(
        "Title: x\nPlotname: p\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
        "Variables:\n\t0\ttime\ttime\nValues:\n 0\tbanana\n\n")
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(tmp_path / "nan.raw")


def test_trailing_garbage(rc_run, tmp_path):
    (tmp_path / "extra.raw").write_bytes((rc_run / "binary.raw").read_bytes() + b"\x01\x02junk")
    with pytest.raises(raw.RawError, match="unexpected data"):
        raw.read(tmp_path / "extra.raw")
