"""Tests of the logic bench's runner (benches/logic/run.sh) on copies of the sources, some broken."""

import os
import re
import shutil
import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
FILES = ["benches/logic/run.sh", "benches/logic/saith_logic_tb.sv", "benches/logic/saith_reset_tb.sv",
         "rtl/saith_seq.sv", "model/saith_afe.sv", "model/saith.sv"]

def copy(tmp_path):
    # Icarus and the kit are needed, as by the bench itself: a missing one fails the test.
    assert shutil.which("iverilog") and os.environ.get("PDK_ROOT"), "needs Icarus and the kit (PDK_ROOT)"
    for name in FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def run(tree):
    env = dict(os.environ, SIGNOFF_DIR=str(tree / "out"))
    return subprocess.run(["bash", str(tree / "benches/logic/run.sh")], env=env,
                          capture_output=True, text=True)


def figures(stdout):
    return {m[1]: int(m[2]) for m in re.finditer(r"^(\w+) = (\d+)$", stdout, re.M)}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_clean_copy_passes(tmp_path):
    result = run(copy(tmp_path))
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["failures"] == 0 and got["reset_unknowns"] == 0
    assert got["checks"] > 1000


def test_missing_summary_is_an_error(tmp_path):
    tree = copy(tmp_path)
    edit(tree / "benches/logic/saith_logic_tb.sv", '$display("failures = %0d", failures);\n        $finish;',
         '$finish;')
    result = run(tree)
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_compile_error_is_an_error(tmp_path):
    tree = copy(tmp_path)
    edit(tree / "rtl/saith_seq.sv", "assign flag", "assign flag flag")
    result = run(tree)
    assert result.returncode != 0
    assert "could not compile" in result.stderr


def test_reset_bench_that_stops_early_is_an_error(tmp_path):
    tree = copy(tmp_path)
    edit(tree / "benches/logic/saith_reset_tb.sv", "        // 1: EN low alone.", "        $finish;")
    result = run(tree)
    assert result.returncode != 0
