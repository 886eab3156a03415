# ============================================================================
# test_rtl.py  The logic reads cleanly in Icarus and Yosys
# ============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "rtl"
TOP = "calibration"


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        pytest.fail(f"no SystemVerilog sources in {RTL}")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command):
    BUILD.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result, result.stdout + result.stderr


# ---------------------------------------------------------------- layout

def test_one_module_a_file():
    for path in sources():
        names = re.findall(r"^\s*module\s+(\w+)", path.read_text(), flags=re.MULTILINE)
        assert names == [path.stem], f"{path.name} holds modules {names}"


# ---------------------------------------------------------------- readers

def test_icarus_reads_without_warning():
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", TOP,
               "-o", str(BUILD / f"{TOP}.vvp")] + [str(path) for path in sources()]
    result, log = run(command)
    assert result.returncode == 0, log
    assert log.strip() == "", log


def test_yosys_reads_without_warning():
    files = " ".join(str(path) for path in sources())
    script = (f"read_slang {files} --top {TOP}; hierarchy -check -top {TOP}; "
              f"proc; opt_clean; check -assert")
    result, log = run([tool("yosys"), "-p", script])
    (BUILD / "yosys.log").write_text(log)
    assert result.returncode == 0, log[-4000:]
    assert "Build succeeded: 0 errors, 0 warnings" in log, log[-4000:]
    warnings = [line for line in log.splitlines()
                if re.search(r"warning", line, re.IGNORECASE) and "0 warnings" not in line]
    assert warnings == [], "\n".join(warnings)
