import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import settling  # noqa: E402

TONE = 2e6
PERIOD = 1 / TONE
RELEASE = 2e-6


def signal(amplitude, step=0.0, tau_step=1e-6, tau_tone=None, stop=12e-6, phase=0.3):
    time = np.linspace(0, stop, 24001)
    after = np.clip(time - RELEASE, 0, None)
    grow = 1.0 if tau_tone is None else np.where(time > RELEASE, 1 - np.exp(-after / tau_tone), 0)
    tone = amplitude * grow * np.sin(2 * np.pi * TONE * time + phase)
    dc = np.where(time > RELEASE, step * np.exp(-after / tau_step), 0)
    return time, tone + dc


def settle(time, run, reference):
    starts, phasors = settling.cycle_phasors(time, run, TONE, RELEASE)
    _, reference_phasors = settling.cycle_phasors(time, reference, TONE, RELEASE)
    return settling.settle_time(starts, np.abs(phasors), np.abs(reference_phasors), PERIOD, RELEASE)


def test_amplitude_known_answer():
    time, trace = signal(0.17)
    _, phasors = settling.cycle_phasors(time, trace, TONE, RELEASE)
    amplitudes = np.abs(phasors)
    assert amplitudes == pytest.approx(0.17, rel=1e-3)


def test_decaying_dc_step_under_a_tone_is_not_counted():
    # A 0.3 V step decaying with 1 us under a steady 0.17 V tone: a peak
    # envelope would read about 3.4 us; the tone itself never moved.
    time, reference = signal(0.17)
    _, run = signal(0.17, step=0.3)
    assert settle(time, run, reference) <= PERIOD


def test_growing_tone_known_answer():
    # 1 - exp(-t / 0.4 us) reaches -0.5 dB at 2.88 tau = 1.15 us; whole
    # cycles of 0.5 us put the figure at 1.0 us (the last cycle still low).
    time, reference = signal(0.17)
    _, run = signal(0.17, step=0.3, tau_tone=0.4e-6)
    assert settle(time, run, reference) == pytest.approx(1.0e-6, abs=0.05e-6)
    _, slower = signal(0.17, tau_tone=0.8e-6)
    assert settle(time, slower, reference) == pytest.approx(2.5e-6, abs=0.05e-6)


def test_a_tone_that_never_settles_gives_none():
    time, reference = signal(0.17)
    _, run = signal(0.17 * 0.5)
    assert settle(time, run, reference) is None


def test_last_failing_cycle_wins_in_both_orders():
    starts = np.arange(6) * PERIOD
    early = np.array([0.5, 1, 1, 1, 1, 1])
    late = np.array([1, 1, 1, 0.5, 1, 1])
    assert settling.settle_time(starts, early, 1.0, PERIOD, 0) == pytest.approx(PERIOD)
    assert settling.settle_time(starts, late, 1.0, PERIOD, 0) == pytest.approx(4 * PERIOD)
    deeper_first = np.array([0.5, 1, 1, 0.8, 1, 1])
    deeper_last = np.array([0.8, 1, 1, 0.5, 1, 1])
    assert settling.settle_time(starts, deeper_first, 1.0, PERIOD, 0) == pytest.approx(4 * PERIOD)
    assert settling.settle_time(starts, deeper_last, 1.0, PERIOD, 0) == pytest.approx(4 * PERIOD)


def test_too_high_counts_as_outside():
    starts = np.arange(4) * PERIOD
    assert settling.settle_time(starts, np.array([1.2, 1, 1, 1]), 1.0, PERIOD, 0) == pytest.approx(PERIOD)


def test_operating_refuses_a_reset_that_never_releases():
    trace = {"ready": np.array([0.0, 0.02]), "pd": np.array([0.0, 0.0]), "outcm": np.array([0.45, 0.45])}
    assert any("reset" in p for p in settling.operating(trace, 1.2))
    trace["ready"] = np.array([0.0, 1.2])
    assert settling.operating(trace, 1.2) == []
    trace["outcm"] = np.array([0.45, 0.3])
    assert settling.operating(trace, 1.2)


def test_missing_or_garbled_trace_fails(tmp_path):
    with pytest.raises(settling.TraceError):
        settling.read_trace(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("time vout\n0 1\nnan? x\n")
    with pytest.raises(settling.TraceError):
        settling.read_trace(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("time vout\n0 1\n1 2\n")
    with pytest.raises(settling.TraceError):
        settling.read_trace(tmp_path / "short.txt")


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert settling.main(["wake", "--release", "2e-6"]) != 0


# PHASOR
def test_phasor_known_answer():
    time, trace = signal(0.17, phase=0.3)
    _, phasors = settling.cycle_phasors(time, trace, TONE, RELEASE)
    # sin(wt + 0.3) = Re(0.17 e^{j(0.3 - pi/2)} e^{jwt}), and each cycle starts on a whole period
    expected = 0.17 * np.exp(1j * (0.3 - np.pi / 2)) * np.exp(1j * 2 * np.pi * TONE * RELEASE)
    assert phasors == pytest.approx(expected, abs=2e-4)


def test_phase_step_is_seen_by_the_phasor_and_not_by_the_amplitude():
    # 15 degrees of phase until 3 us after release, same amplitude throughout
    time, reference = signal(0.17)
    after = time > RELEASE + 3e-6
    run = np.where(after, reference, 0.17 * np.sin(2 * np.pi * TONE * time + 0.3 + np.radians(15)))
    starts, phasors = settling.cycle_phasors(time, run, TONE, RELEASE)
    _, reference_phasors = settling.cycle_phasors(time, reference, TONE, RELEASE)
    assert settling.settle_time(starts, np.abs(phasors), np.abs(reference_phasors), PERIOD, RELEASE) <= PERIOD
    assert settling.phasor_settle_time(starts, phasors, reference_phasors, PERIOD, RELEASE) == \
        pytest.approx(3e-6, abs=1e-9)


def test_phasor_tolerance_is_half_a_db():
    starts = np.arange(4) * PERIOD
    inside = np.array([1.055, 1, 1, 1], complex)
    outside = np.array([1.057, 1, 1, 1], complex)
    assert settling.phasor_settle_time(starts, inside, 1.0, PERIOD, 0) == 0
    assert settling.phasor_settle_time(starts, outside, 1.0, PERIOD, 0) == pytest.approx(PERIOD)
    # 3.3 degrees is a 5.8 % complex error at unchanged amplitude
    turned = np.array([np.exp(1j * np.radians(3.3)), 1, 1, 1])
    assert settling.phasor_settle_time(starts, turned, 1.0, PERIOD, 0) == pytest.approx(PERIOD)


def test_phasor_last_failing_cycle_wins_in_both_orders():
    starts = np.arange(6) * PERIOD
    early = np.array([0.5, 1, 1, 0.9, 1, 1], complex)
    late = np.array([0.9, 1, 1, 0.5, 1, 1], complex)
    assert settling.phasor_settle_time(starts, early, 1.0, PERIOD, 0) == pytest.approx(4 * PERIOD)
    assert settling.phasor_settle_time(starts, late, 1.0, PERIOD, 0) == pytest.approx(4 * PERIOD)
    assert settling.phasor_settle_time(starts[:4], np.array([1, 1, 1, 0.5], complex), 1.0, PERIOD, 0) is None


# COMMON MODE AT RELEASE
def write_wake_pair(folder, vdd=1.2, stored=0.452, settled=0.463, vocm=0.45, outcm=0.4725):
    """A wake run pair whose summing node is released at stored and settles at settled."""
    time = np.linspace(0, 12e-6, 6001)
    for band, tone in (("a", 2e6), ("b", 4e6)):
        vout = 0.1 * np.sin(2 * np.pi * tone * time)
        ready = np.where(time > 4e-6, vdd, 0.0)
        vsum = np.where(time > 4e-6, settled + (stored - settled) * np.exp(-(time - 4e-6) / 1e-6), stored)
        columns = {"vout": vout, "ready": ready, "pd": np.zeros_like(time),
                   "outcm": np.full_like(time, outcm), "vsum": vsum, "vocm": np.full_like(time, vocm)}
        for name in (f"wake_{band}.txt", f"wake_{band}_ref.txt"):
            header = "time " + " ".join(columns)
            rows = np.column_stack([time, *columns.values()])
            np.savetxt(Path(folder) / name, rows, header=header, comments="")


def test_release_cm_is_taken_against_the_settled_level(tmp_path):
    # Released at 0.452 V, settling to 0.463 V: 11 mV, although 0.452 V is only
    # 2 mV from 3/8 of 1.2 V. The output sits 22.5 mV above vocm.
    write_wake_pair(tmp_path)
    figures, refusals = settling.measure(tmp_path, "wake", 1.2, 2e-6)
    assert refusals == []
    assert figures["cm_a_mv"] == pytest.approx(11.0, abs=0.05)
    assert figures["cm_b_mv"] == pytest.approx(11.0, abs=0.05)
    assert figures["ocm_a_mv"] == pytest.approx(22.5, abs=0.01)


def test_release_cm_sign_does_not_matter(tmp_path):
    write_wake_pair(tmp_path, stored=0.474, settled=0.463, outcm=0.44)
    figures, _ = settling.measure(tmp_path, "wake", 1.2, 2e-6)
    assert figures["cm_a_mv"] == pytest.approx(11.0, abs=0.05)
    assert figures["ocm_b_mv"] == pytest.approx(-10.0, abs=0.01)


def test_settled_level_refuses_a_short_run():
    with pytest.raises(settling.TraceError):
        settling.settled_level(np.linspace(0, 1e-6, 100), np.ones(100))


# DC STEP AFTER RELEASE
def released_run(step=-0.03, level=0.005, amplitude=0.15, tau=1.5e-6, stop=12e-6, tone=TONE, ready_at=RELEASE):
    """A tone with a DC step decaying from ready rising, on a settled DC level."""
    time = np.linspace(0, stop, 48001)
    after = np.clip(time - ready_at, 0, None)
    vout = amplitude * np.sin(2 * np.pi * tone * time + 0.7) + level + np.where(time > ready_at, step * np.exp(-after / tau), 0)
    ready = np.where(time > ready_at, 1.2, 0.0)
    return time, vout, ready


def first_cycle_share(step, amplitude, tau, period):
    return abs(step) * tau / period * (1 - np.exp(-period / tau)) / amplitude * 100


def test_release_step_known_answer():
    # -30 mV decaying with 1.5 us under a 150 mV tone on a +5 mV level: the first cycle's
    # mean sits 25.5 mV off the level, 17.0 % of the tone.
    time, vout, ready = released_run()
    expected = first_cycle_share(0.03, 0.15, 1.5e-6, PERIOD)
    assert expected == pytest.approx(17.008, abs=0.01)
    assert settling.release_step(time, vout, ready, TONE, 1.2) == pytest.approx(expected, abs=0.1)


def test_release_step_scales_and_ignores_the_sign():
    time, vout, ready = released_run(step=0.015)
    assert settling.release_step(time, vout, ready, TONE, 1.2) == pytest.approx(8.504, abs=0.1)
    time, vout, ready = released_run(step=0.03, level=-0.005)
    assert settling.release_step(time, vout, ready, TONE, 1.2) == pytest.approx(17.008, abs=0.1)


def test_release_step_starts_at_ready():
    # The step begins 1 us before ready rises, so the cycles from ready see it decayed.
    time = np.linspace(0, 12e-6, 48001)
    after = np.clip(time - 1e-6, 0, None)
    vout = 0.15 * np.sin(2 * np.pi * TONE * time) + np.where(time > 1e-6, 0.03 * np.exp(-after / 1.5e-6), 0)
    ready = np.where(time > 2e-6, 1.2, 0.0)
    expected = first_cycle_share(0.03 * np.exp(-1 / 1.5), 0.15, 1.5e-6, PERIOD)
    assert settling.release_step(time, vout, ready, TONE, 1.2) == pytest.approx(expected, abs=0.1)


def test_release_step_at_four_megahertz():
    time, vout, ready = released_run(tone=4e6)
    expected = first_cycle_share(0.03, 0.15, 1.5e-6, 0.25e-6)
    assert settling.release_step(time, vout, ready, 4e6, 1.2) == pytest.approx(expected, abs=0.1)


def test_step_share_takes_the_largest_cycle_in_both_orders():
    tone = np.full(6, 0.1 + 0j)
    for means in ([0.01, 0.03, 0, 0, 0, 0], [0.03, 0.01, 0, 0, 0, 0],
                  [-0.03, 0.01, 0, 0, 0, 0], [0.01, -0.03, 0, 0, 0, 0]):
        assert settling.step_share(np.array(means), tone, 2) == pytest.approx(30.0)


def test_step_share_refuses_too_few_cycles_or_no_tone():
    with pytest.raises(settling.TraceError):
        settling.step_share(np.zeros(2), np.full(2, 0.1 + 0j), 2)
    with pytest.raises(settling.TraceError):
        settling.step_share(np.zeros(4), np.zeros(4, complex), 2)
    with pytest.raises(settling.TraceError):
        settling.step_share(np.array([np.nan, 0, 0, 0]), np.full(4, 0.1 + 0j), 2)


def test_release_step_without_ready_gives_none():
    time, vout, ready = released_run()
    assert settling.release_step(time, vout, np.zeros_like(time), TONE, 1.2) is None


def test_release_step_refuses_a_run_that_ends_at_release():
    time, vout, ready = released_run(stop=3e-6)
    with pytest.raises(settling.TraceError):
        settling.release_step(time, vout, ready, TONE, 1.2)


def write_release_runs(folder, ready_at=RELEASE, tones=(("a", 2e6), ("b", 4e6))):
    for band, tone in tones:
        time, vout, ready = released_run(tone=tone, ready_at=ready_at)
        columns = {"vout": vout, "ready": ready, "pd": np.zeros_like(time), "outcm": np.full_like(time, 0.45)}
        rows = np.column_stack([time, *columns.values()])
        np.savetxt(Path(folder) / f"release_{band}.txt", rows, header="time " + " ".join(columns), comments="")


def test_release_bench_prints_both_ranges(tmp_path, monkeypatch, capsys):
    write_release_runs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert settling.main(["release", "--release", "0.2e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["release_step_a"]) == pytest.approx(17.008, abs=0.1)
    assert float(printed["release_step_b"]) == pytest.approx(first_cycle_share(0.03, 0.15, 1.5e-6, 0.25e-6), abs=0.1)


def test_release_bench_prints_nothing_when_ready_never_rises(tmp_path, monkeypatch, capsys):
    write_release_runs(tmp_path, ready_at=20e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    settling.main(["release", "--release", "0.2e-6"])
    out = capsys.readouterr().out
    assert "release_step" not in out
    assert "no figure" in out


def test_release_bench_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_release_runs(tmp_path, tones=(("a", 2e6),))
    assert settling.main(["release", "--release", "0.2e-6"]) != 0
    write_release_runs(tmp_path)
    text = (tmp_path / "release_b.txt").read_text().splitlines()
    text[100] = "0.1 garbled"
    (tmp_path / "release_b.txt").write_text("\n".join(text))
    assert settling.main(["release", "--release", "0.2e-6"]) != 0


def test_wake_bench_prints_the_step_too(tmp_path):
    write_wake_pair(tmp_path)
    figures, _ = settling.measure(tmp_path, "wake", 1.2, 2e-6)
    assert figures["release_step_a"] == pytest.approx(0.0, abs=0.01)
    assert "release_step_b" in figures
