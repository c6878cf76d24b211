"""The model holds equations: it imports no bench helper and leaves the import path alone"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CHECK = """
import sys
before = list(sys.path)
import {modules}
helpers = {helpers!r}
loaded = sorted(name for name in helpers if name in sys.modules)
assert not loaded, f"model imports bench helpers {{loaded}}"
assert sys.path == before, "model changed sys.path"
print("imported", {count}, "model modules without a bench helper")
"""


def test_model_imports_no_bench_helper():
    modules = sorted(f"model.{path.stem}" for path in (ROOT / "model").glob("*.py") if path.stem != "__init__")
    helpers = sorted(path.stem for path in (ROOT / "benches").glob("*.py"))
    print(f"importing {len(modules)} model modules in a process without benches/ on its path")
    assert "model.noise" in modules and "model.fit" in modules and "spice" in helpers
    done = subprocess.run([sys.executable, "-c", CHECK.format(modules=", ".join(modules), helpers=helpers,
                                                              count=len(modules))],
                          cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": ""})
    print(done.stdout + done.stderr)
    assert done.returncode == 0
