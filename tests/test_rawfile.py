# ---------------------------------------------------------------------------
# test_rawfile.py  Raw file reader cases and the ASCII comparison
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lutra import kit
from lutra.rawfile import RawFileError, read, read_ascii

CASES = Path(__file__).parent / "cases"
BINARY = CASES / "raw_rc.raw"
ASCII = CASES / "raw_rc_ascii.raw"


def _edited(tmp_path, edit):
    blob = BINARY.read_bytes()
    path = tmp_path / "edited.raw"
    path.write_bytes(edit(blob))
    return path


def _data_offset(blob):
    return blob.index(b"Binary:\n") + len(b"Binary:\n")


# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------
def test_header_and_names():
    data = read(BINARY, vectors=["v(in)", "Q"], end_time=500e-12)
    assert data.title == "rc step for raw reader cases"
    assert data.plotname == "Transient Analysis"
    assert data.names == ["time", "v(in)", "v(q)"]
    assert data.time[0] == 0 and data.time[-1] == pytest.approx(500e-12, rel=1e-15)
    assert len(data.time) == 65


def test_lookup_ignores_case_and_wrapper():
    data = read(BINARY)
    for name in ("v(q)", "V(Q)", "q", "Q"):
        assert np.array_equal(data[name], data["v(q)"])
    assert "v(nope)" not in data
    with pytest.raises(KeyError):
        data["nope"]


def test_binary_matches_committed_ascii():
    binary, ascii_ = read(BINARY), read_ascii(ASCII)
    assert binary.names == ascii_.names
    for name in binary.names:
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-12, atol=0)


@pytest.mark.parametrize("excess, accepted", [(0.0, True), (0.6e-15, True), (1.4e-15, False),
                                              (3e-15, False)])
def test_end_time_slack(excess, accepted):
    # a run may stop short of its end time by 1e-15 of it, the rounding of ngspice's last step
    last = read(BINARY).time[-1]
    if accepted:
        read(BINARY, end_time=last * (1 + excess))
    else:
        with pytest.raises(RawFileError, match="short of"):
            read(BINARY, end_time=last * (1 + excess))


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------
def test_missing_vector():
    with pytest.raises(RawFileError, match="raw_rc.raw.*'v\\(out\\)' is missing"):
        read(BINARY, vectors=["v(in)", "v(out)"])


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read(tmp_path / "absent.raw")


@pytest.mark.parametrize("cut", [0, 40, 150])
def test_truncated_header(tmp_path, cut):
    path = _edited(tmp_path, lambda blob: blob[:cut])
    with pytest.raises(RawFileError, match="edited.raw.*header"):
        read(path)


def test_binary_line_with_nothing_above_it_names_the_first_missing_field(tmp_path):
    path = _edited(tmp_path, lambda blob: blob[blob.index(b"Binary:\n"):])
    with pytest.raises(RawFileError, match="edited.raw: header has no 'plotname' line"):
        read(path)


def test_header_without_point_count(tmp_path):
    path = _edited(tmp_path, lambda blob: blob.replace(b"No. Points: 65\n", b""))
    with pytest.raises(RawFileError, match="no. points"):
        read(path)


@pytest.mark.parametrize("change", [-8, -1, 1, 8])
def test_wrong_size(tmp_path, change):
    def edit(blob):
        return blob[:change] if change < 0 else blob + b"\0" * change
    with pytest.raises(RawFileError, match="edited.raw.*does not match header"):
        read(_edited(tmp_path, edit))


def test_point_count_one_short(tmp_path):
    path = _edited(tmp_path, lambda blob: blob.replace(b"No. Points: 65", b"No. Points: 64"))
    with pytest.raises(RawFileError, match="does not match header"):
        read(path)


@pytest.mark.parametrize("flags", [b"complex", b"real padded", b"real unpadded"])
def test_flags_refused(tmp_path, flags):
    path = _edited(tmp_path, lambda blob: blob.replace(b"Flags: real", b"Flags: " + flags))
    with pytest.raises(RawFileError, match="edited.raw.*unsupported plot flags"):
        read(path)


def test_variable_count_mismatch(tmp_path):
    path = _edited(tmp_path, lambda blob: blob.replace(b"No. Variables: 3", b"No. Variables: 2"))
    with pytest.raises(RawFileError, match="variables block"):
        read(path)


@pytest.mark.parametrize("point", [1, 64])
def test_time_not_increasing(tmp_path, point):
    def edit(blob):
        data = bytearray(blob)
        offset = _data_offset(blob)
        earlier = offset + (point - 1) * 24
        data[offset + point * 24:offset + point * 24 + 8] = data[earlier:earlier + 8]
        return bytes(data)
    with pytest.raises(RawFileError, match=f"not strictly increasing at point {point}"):
        read(_edited(tmp_path, edit))


def test_time_nan(tmp_path):
    def edit(blob):
        offset = _data_offset(blob) + 10 * 24
        return blob[:offset] + np.float64(np.nan).tobytes() + blob[offset + 8:]
    with pytest.raises(RawFileError, match="non-finite"):
        read(_edited(tmp_path, edit))


def test_ascii_truncated(tmp_path):
    path = tmp_path / "short.raw"
    text = ASCII.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(RawFileError, match="short.raw.*do not match header"):
        read_ascii(path)


# ---------------------------------------------------------------------------
# Second opinion against ngspice's ASCII raw
# ---------------------------------------------------------------------------
@pytest.mark.sim
def test_inverter_binary_equals_ascii(tmp_path):
    shutil.copy(CASES / "raw_inverter.sp", tmp_path / "deck.sp")
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL, timeout=120,
                         env={**os.environ, "PDK": kit.KIT})
    assert run.returncode == 0, run.stdout + run.stderr

    binary = read(tmp_path / "binary.raw", vectors=["in", "out"], end_time=2e-9)
    ascii_ = read_ascii(tmp_path / "ascii.raw", vectors=["in", "out"], end_time=2e-9)
    assert binary.names == ascii_.names == ["time", "v(in)", "v(out)"]
    assert len(binary.time) > 100
    for name in binary.names:
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-12, atol=0)
