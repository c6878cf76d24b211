"""Reset bench on the logic and on broken copies of it."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "reset.py"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.M)


def run_bench(folder, rtl=None):
    arguments = [sys.executable, str(BENCH)] + (["--rtl", str(rtl)] if rtl else [])
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    print("running", " ".join(arguments[1:]))
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=300, env=environment, cwd=ROOT)
    print(result.stdout, result.stderr)
    found = FIGURE.findall(result.stdout)
    return result.returncode, int(found[0]) if len(found) == 1 else None


def broken_copy(folder, name, old, new):
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / name
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {name}"
    path.write_text(text.replace(old, new))
    return rtl


def test_logic_has_no_unknown_output(tmp_path):
    assert run_bench(tmp_path) == (0, 0)


def test_missing_trim_reset_is_counted(tmp_path):
    # trim drives five outputs and five bits of the status read
    rtl = broken_copy(tmp_path, "calibrator.sv", "            trim <= TRIM_DEFAULT;\n            cp_en <= 1'b0;\n",
                      "            cp_en <= 1'b0;\n")
    assert run_bench(tmp_path / "run", rtl) == (0, 10)


def test_missing_fast_reset_is_counted(tmp_path):
    # cp_fast drives one output and no register bit
    rtl = broken_copy(tmp_path, "calibrator.sv", "            cp_fast <= 1'b1;\n", "")
    assert run_bench(tmp_path / "run", rtl) == (0, 1)


def test_missing_file_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "lock_detect.sv").unlink()
    code, figure = run_bench(tmp_path / "run", rtl)
    assert code != 0 and figure is None


def test_broken_source_fails(tmp_path):
    rtl = broken_copy(tmp_path, "regs.sv", "endmodule", "endmodul")
    code, figure = run_bench(tmp_path / "run", rtl)
    assert code != 0 and figure is None
