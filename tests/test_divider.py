# ============================================================================
# test_divider.py  Cycle counts and alignment of the divider bench
# ============================================================================

import numpy as np
import pytest

from artoq import dividerbench as bench

FIN = 3.2e9
VDD = 1.8
STEP = 1 / (50 * FIN)


def step(time_axis, edge, vdd=VDD):
    """A smooth rise of vdd at edge, 10 to 90% in about 22 ps."""
    return vdd * 0.5 * (1 + np.tanh((time_axis - edge) / 10e-12))


def waves(sequence, delay=180e-12, wrong=None, vdd=VDD):
    """An input sine and an fb whose cycles hold the commanded input cycles,
    rising `delay` after an input crossing and high for 1.25 ns; `wrong` maps a
    cycle to the count it holds instead."""
    wrong = wrong or {}
    held = [wrong.get(cycle, modulus) for cycle, modulus in enumerate(sequence)]
    start = 3 / FIN
    edges = start + np.concatenate([[0], np.cumsum(held)]) / FIN + delay
    stop = edges[-1] + 5 / FIN
    time_axis = np.arange(0, stop, STEP)
    drive = 0.19 * np.sin(2 * np.pi * FIN * time_axis)
    feedback = np.zeros_like(time_axis)
    for edge in edges:
        feedback += step(time_axis, edge, vdd) - step(time_axis, edge + 1.25e-9, vdd)
    return time_axis, drive, feedback


def judged(sequence, **options):
    time_axis, drive, feedback = waves(sequence, **options)
    found = bench.counts(bench.crossings(time_axis, drive, 0.0),
                         bench.crossings(time_axis, feedback, VDD / 2))
    return bench.compare(found, sequence, settle=2), found


def test_counts_match_a_known_sequence():
    sequence = [32, 32, 8, 32, 9, 17, 63, 12]
    (failures, wrong), found = judged(sequence)
    assert failures == 0 and wrong == 0
    assert list(found[2:]) == sequence[2:len(found)]


def test_a_wrong_count_is_caught():
    sequence = [32, 32, 8, 32, 9, 17, 20, 12]
    (failures, wrong), _ = judged(sequence, wrong={4: 10})
    # cycle 4 holds 10 in place of 9, and every later edge moves with it
    assert wrong == 1 and failures == 1


def test_a_count_one_cycle_late_is_caught():
    sequence = [32, 32, 8, 32, 8, 32, 8, 32]
    shifted = [32, 32, 32, 8, 32, 8, 32, 8]
    (failures, _), _ = judged(sequence, wrong=dict(enumerate(shifted)))
    assert failures == 6


def test_missing_cycles_fail():
    sequence = [32, 32, 8, 16, 24]
    time_axis, drive, feedback = waves(sequence)
    keep = time_axis < time_axis[-1] * 0.6
    found = bench.counts(bench.crossings(time_axis[keep], drive[keep], 0.0),
                         bench.crossings(time_axis[keep], feedback[keep], VDD / 2))
    failures, wrong = bench.compare(found, sequence, settle=2)
    assert failures > wrong


def test_stopped_feedback_fails():
    time_axis = np.arange(0, 20e-9, STEP)
    drive = 0.19 * np.sin(2 * np.pi * FIN * time_axis)
    with pytest.raises(bench.DividerError):
        bench.counts(bench.crossings(time_axis, drive, 0.0),
                     bench.crossings(time_axis, np.zeros_like(time_axis), VDD / 2))


def test_delays_from_known_edges():
    sequence = [32, 32, 8, 8, 16, 16, 32, 32]
    time_axis, drive, feedback = waves(sequence, delay=260e-12)
    # out rises 90 ps after the input crossing before the fb edge's source
    clock = np.zeros_like(time_axis)
    for edge in bench.crossings(time_axis, feedback, VDD / 2):
        clock += step(time_axis, edge - 170e-12) - step(time_axis, edge + 140e-12)
    figures, share = bench.edge_delays(time_axis, drive, clock, feedback, VDD, sequence, settle=2)
    for modulus in (8, 16, 32):
        assert figures[modulus] == pytest.approx(260e-12, abs=1e-12)
    assert share == pytest.approx(90e-12, abs=1e-12)


def test_state_file_holds_each_modulus():
    text = bench.state_file([32, 8, 63])
    assert text.splitlines() == ["0 1s 0s 0s 0s 0s 0s 1 -> 1",
                                 "1 0s 0s 1s 0s 0s 0s 1 -> 2",
                                 "2 1s 1s 1s 1s 1s 1s 1 -> 0"]
    with pytest.raises(bench.DividerError):
        bench.state_file([7])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "divider.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(bench.DividerError):
        bench.read(path)
    path.write_text("\n".join(" ".join(["1e-9"] * 6) for _ in range(200)))
    with pytest.raises(bench.DividerError):
        bench.read(path)
    with pytest.raises(bench.DividerError):
        bench.read(tmp_path / "absent.txt")


def test_each_drive_visits_every_modulus_and_steps_the_extremes():
    for sequence in bench.SEQUENCES.values():
        judged = sequence[bench.SETTLE:]
        assert set(judged) == set(range(8, 33))
        assert all(first != second for first, second in zip(judged, judged[1:]))
        steps = list(zip(judged, judged[1:]))
        assert (8, 32) in steps and (32, 8) in steps
