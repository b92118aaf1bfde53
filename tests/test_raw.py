#-------------------------------------------------------------------------------
# test_raw.py  tests of the ngspice raw-file reader
#-------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from pumod import raw

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_step(tmp_path_factory):
    """The ASCII raw file that ngspice writes from the RC step deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(CASES / "rc_step.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return folder / "rc_step.raw"


def test_ascii_rc_step(rc_step):
    plot = raw.read_one(rc_step)
    assert plot.names == ["time", "v(in)", "v(out)", "i(v1)"]
    t, vin, vout = plot["time"], plot["v(in)"], plot["v(out)"]
    assert len(t) == 34
    # 10 ns time constant: one tau after the step the output is at 1 - 1/e
    tau = 1e3 * 10e-12
    at = 11e-9 + tau
    assert np.interp(at, t, vout) == pytest.approx(1 - np.exp(-1), abs=0.03)
    assert vin[-1] == pytest.approx(1.0)
    # source current flows out of the positive node: negative while charging
    assert plot["i(v1)"][np.argmin(np.abs(t - 12e-9))] < 0


def _binary_copy(rc_step, tmp_path, cut=0):
    plot = raw.read_one(rc_step)
    head = (
        "Title: rc_step\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: {len(plot.names)}\nNo. Points: {len(plot.data)}\nVariables:\n"
        + "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(plot.names))
        + "Binary:\n"
    )
    body = plot.data.astype("<f8").tobytes()
    path = tmp_path / "copy.raw"
    path.write_bytes(head.encode() + body[:len(body) - cut])
    return path, plot


def test_binary_equals_ascii(rc_step, tmp_path):
    path, plot = _binary_copy(rc_step, tmp_path)
    copy = raw.read_one(path)
    assert np.array_equal(copy.data, plot.data)


def test_truncated_binary_fails(rc_step, tmp_path):
    path, _ = _binary_copy(rc_step, tmp_path, cut=8)
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_garbled_file_fails(rc_step, tmp_path):
    # the variable line of v(out) loses its type field
    text = rc_step.read_text()
    garbled = text.replace("\t2\tv(out)\tvoltage", "\t2 v(out)")
    assert garbled != text
    path = tmp_path / "garbled.raw"
    path.write_text(garbled)
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(path)


def test_text_in_values_fails(rc_step, tmp_path):
    text = rc_step.read_text()
    lines = text.splitlines(keepends=True)
    index = max(i for i, line in enumerate(lines) if line.startswith("\t"))
    lines[index] = "\tnot-a-number\n"
    path = tmp_path / "bad.raw"
    path.write_text("".join(lines))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty"):
        raw.read(empty)


def test_unknown_vector_is_an_error(rc_step):
    plot = raw.read_one(rc_step)
    with pytest.raises(KeyError):
        plot["v(nowhere)"]
