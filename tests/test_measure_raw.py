# Tests of the ngspice raw file reader

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# Put the repository root on the path, because the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.raw import MissingVectorError, RawFileError, read_ac, read_raw  # noqa: E402

CASES = Path(__file__).parent / "cases" / "measure"


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    """Raw files made afresh by ngspice from the decks in the cases folder."""
    folder = tmp_path_factory.mktemp("raws")
    for deck in ("rc_step.cir", "rc_two_plots.cir"):
        shutil.copy(CASES / deck, folder)
    print("making raw files with ngspice")
    subprocess.run(["bash", str(CASES / "make_raw.sh"), str(folder)], check=True, capture_output=True)
    return folder
TAU = 1e-9


def ramp_response(time, start=1e-9, rise=0.2e-9):
    """RC output for an input ramping 0 to 1 V over `rise` from `start`, valid after the ramp."""
    return 1.0 - (TAU / rise) * np.expm1(rise / TAU) * np.exp(-(time - start) / TAU)


def check_rc_step(run, current="i(v1)"):
    """Check the columns of an RC step run against each other and against the circuit."""
    time = run["time"]
    assert time[0] == 0.0 and np.all(np.diff(time) > 0)

    # Check the source current against Ohm's law
    np.testing.assert_allclose(run[current], -(run["v(in)"] - run["v(out)"]) / 1e3, atol=1e-9)

    # Check the output against the step response on the plateau
    plateau = (time > 1.5e-9) & (time < 5e-9)
    np.testing.assert_allclose(run["v(out)"][plateau], ramp_response(time[plateau]), atol=2e-3)


def test_binary_and_ascii_agree(raws):
    binary = read_raw(raws / "rc_step_binary.raw")
    ascii_ = read_raw(raws / "rc_step_ascii.raw")
    print(f"binary {len(binary['time'])} points, vectors {sorted(binary)}")
    assert sorted(binary) == ["i(v1)", "time", "v(in)", "v(out)"]
    for name in binary:
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)
    check_rc_step(binary)
    check_rc_step(ascii_)


def test_transient_plot_chosen_and_names_matched(raws):
    run = read_raw(raws / "rc_two_plots.raw", ["OUT", "i(V1)"])
    print(f"two plots: transient read, {len(run['time'])} points")
    assert sorted(run) == ["OUT", "i(V1)", "time"]
    assert run["time"][-1] == pytest.approx(5e-9)


def test_complex_plot_raises(raws):
    with pytest.raises(RawFileError, match="complex"):
        read_raw(raws / "rc_two_plots.raw", plot="AC")


def test_fresh_ngspice_run(tmp_path):
    deck = (CASES / "rc_step.cir").read_text()
    deck = deck[:deck.index(".control")] + ".save v(in) v(out) i(V1)\n.end\n"
    (tmp_path / "rc.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "-r", "rc.raw", "rc.cir"], cwd=tmp_path,
                   check=True, capture_output=True)
    run = read_raw(tmp_path / "rc.raw", ["in", "out", "i(v1)"])
    print(f"fresh ngspice run: {len(run['time'])} points")
    check_rc_step({"time": run["time"], "v(in)": run["in"], "v(out)": run["out"],
                   "i(v1)": run["i(v1)"]})


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        read_raw(tmp_path / "absent.raw")


def test_missing_vector_raises(raws):
    with pytest.raises(MissingVectorError, match="v\\(mid\\)"):
        read_raw(raws / "rc_step_binary.raw", ["v(out)", "v(mid)"])


@pytest.mark.parametrize("name", ["rc_step_binary.raw", "rc_step_ascii.raw"])
def test_truncated_file_raises(tmp_path, raws, name):
    data = (raws / name).read_bytes()
    (tmp_path / name).write_bytes(data[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / name)


def test_garbled_header_raises(tmp_path, raws):
    data = (raws / "rc_step_binary.raw").read_bytes()
    (tmp_path / "points.raw").write_bytes(data.replace(b"No. Points:", b"No. Points: x", 1))
    (tmp_path / "junk.raw").write_bytes(b"\x13\x37" + data[200:])
    with pytest.raises(RawFileError, match="no. points"):
        read_raw(tmp_path / "points.raw")
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(tmp_path / "junk.raw")


def test_extra_data_raises(tmp_path, raws):
    data = (raws / "rc_step_binary.raw").read_bytes()
    (tmp_path / "long.raw").write_bytes(data + bytes(64))
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(tmp_path / "long.raw")


def test_non_monotonic_time_raises(tmp_path, raws):
    data = bytearray((raws / "rc_step_binary.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    table = np.frombuffer(bytes(data[start:]), dtype="<f8").reshape(-1, 4).copy()
    table[[10, 11], 0] = table[[11, 10], 0]
    data[start:] = table.tobytes()
    (tmp_path / "swapped.raw").write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="not strictly increasing"):
        read_raw(tmp_path / "swapped.raw")


def test_ac_sweep_matches_rc(raws):
    run = read_ac(raws / "rc_two_plots.raw", ["out"])
    frequency = run["frequency"]
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    print(f"ac sweep: {frequency.size} points, |H| at 1 GHz {abs(run['out'][-1]):.4f}")
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e9)
    np.testing.assert_allclose(run["out"], expected, rtol=1e-6)
    assert np.all(run["out"].imag < 0)


def test_ac_reader_refuses_transient(raws):
    with pytest.raises(RawFileError, match="no AC plot"):
        read_ac(raws / "rc_step_binary.raw", ["out"])
    with pytest.raises(MissingVectorError):
        read_ac(raws / "rc_two_plots.raw", ["mid"])
