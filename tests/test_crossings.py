# ============================================================================
# test_crossings.py  Bias checks of the crossing runner
# ============================================================================

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = (ROOT / "tests" / "cases" / "bias_crossing.txt").read_text()

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def judged(monkeypatch, output):
    """The bias check on a recorded output, with no simulation."""
    monkeypatch.setattr(crossings, "script", lambda command, folder: (output, 0))
    monkeypatch.setattr(crossings, "applied", lambda folder, name: True)
    return crossings.bias("ff_rc_high", pathlib.Path("unused"), {})


def test_a_settled_start_passes(monkeypatch):
    result = judged(monkeypatch, CASE)
    assert result.missed() == []
    assert ("startup_ns", 430.0, "ns") in result.figures


def test_a_start_that_never_settles_is_a_miss(monkeypatch):
    result = judged(monkeypatch, CASE.replace("430 ns from en", "inf ns from en"))
    assert [label for label in result.missed() if "bias wait" in label]
    assert [label for label in result.missed() if "filter switches" in label]


def test_a_late_start_is_a_miss(monkeypatch):
    result = judged(monkeypatch, CASE.replace("430 ns from en", "1001 ns from en"))
    assert len(result.missed()) == 2


@pytest.mark.parametrize("opened", ["1501 ns (nfets), 993", "971 ns (nfets), 1501", "420 ns (nfets), 993"])
def test_a_timer_outside_its_window_is_a_miss(monkeypatch, opened):
    result = judged(monkeypatch, CASE.replace("971 ns (nfets), 993", opened))
    assert [label for label in result.missed() if "filter switches" in label] and len(result.missed()) == 1


@pytest.mark.parametrize("index", [1, 2])
def test_a_leaking_filter_is_a_miss(monkeypatch, index):
    result = judged(monkeypatch, CASE.replace(f"vvar{index} 4599", f"vvar{index} 1176"))
    assert [label for label in result.missed() if "leakage" in label] and len(result.missed()) == 1


@pytest.mark.parametrize("line", ["start-up to 1%", "filter timer", "source impedance"])
def test_a_missing_line_fails(monkeypatch, line):
    output = "\n".join(text for text in CASE.splitlines() if line not in text)
    result = judged(monkeypatch, output)
    assert any(label.startswith("bench ran") for label in result.missed())
