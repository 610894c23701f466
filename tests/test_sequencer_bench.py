import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "sequencer_run.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def _run(root, tmp_path, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path is not None:
        env["PATH"] = path
    result = subprocess.run([sys.executable, str(RUNNER), "--root", str(root)],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    return result, dict(FIGURE.findall(result.stdout))


def _copy(tmp_path, patch=None):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=root, check=True,
                       capture_output=True)
    return root


def test_icarus_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp")


def test_project_rtl_passes(tmp_path):
    result, figures = _run(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": "0", "unknown_outputs": "0"}
    assert (tmp_path / "run" / "sequencer_tb.log").is_file()


def test_early_release_is_caught(tmp_path):
    root = _copy(tmp_path, "tests/faults/sequencer_early_release.patch")
    result, figures = _run(root, tmp_path)
    assert result.returncode == 0, result.stderr
    # 32 per whole power-up (4 clocks, 2 checks, 4 outputs): 22 of them, and one cut by PD at count 7.
    assert figures["failures"] == "720"
    assert figures["unknown_outputs"] == "0"
    assert "int_run expected 0 got 1" in result.stderr


def test_missing_clear_is_caught(tmp_path):
    root = _copy(tmp_path, "tests/cases/sequencer_dout_without_clear.patch")
    result, figures = _run(root, tmp_path)
    assert result.returncode == 0, result.stderr
    # DOUT at four times on both stopped clocks, and once with the clock running.
    assert figures["unknown_outputs"] == "9"
    assert "clock held high, dout is x" in result.stderr


def test_missing_rtl_fails(tmp_path):
    (tmp_path / "copy").mkdir()
    result, figures = _run(tmp_path / "copy", tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_garbled_rtl_fails(tmp_path):
    root = _copy(tmp_path)
    rtl = root / "rtl" / "sequencer.sv"
    rtl.write_text(rtl.read_text().replace("end else begin", "end else bgin", 1))
    result, figures = _run(root, tmp_path)
    assert result.returncode != 0
    assert "did not compile" in result.stderr
    assert figures == {}


def test_bench_that_stops_early_fails(tmp_path):
    root = _copy(tmp_path)
    rtl = root / "rtl" / "sequencer.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "initial #1000 $finish;\nendmodule"))
    result, figures = _run(root, tmp_path)
    assert result.returncode != 0
    assert "stopped before its end" in result.stderr
    assert figures == {}


def test_missing_icarus_fails(tmp_path):
    result, figures = _run(ROOT, tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert "not installed" in result.stderr
    assert figures == {}
