import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import settling  # noqa: E402

VDD = 1.2
CHANGE = 10e-6
STOP = 20e-6
TONES = {"ab": 4e6, "ba": 2e6}
LEVELS = {"ab": (0, 1), "ba": (1, 0)}
NEW = 0.14 * np.exp(1j * 0.4)
OLD = NEW * (1 - 0.5 * np.exp(0.7j))  # 50 % from the new phasor, as the circuit reads


def phasor_after_change(time, old, new, tau):
    after = np.clip(time - CHANGE, 0, None)
    return np.where(time > CHANGE, new + (old - new) * np.exp(-after / tau), old)


def write_trace(path, tone, phasor, range_b, step=0.0, ready=VDD, outcm=0.375 * VDD + 0.014,
                columns=None):
    time = np.linspace(0, STOP, 16001)
    after = np.clip(time - CHANGE, 0, None)
    vout = np.real(phasor(time) * np.exp(2j * np.pi * tone * time))
    vout = vout + np.where(time > CHANGE, step * np.exp(-after / 1e-6), 0)
    data = {"vout": vout, "range_b": range_b(time), "ready": np.broadcast_to(ready, time.shape),
            "pd": np.zeros_like(time), "outcm": np.broadcast_to(outcm, time.shape),
            "vocm": np.full_like(time, 0.375 * VDD)}
    names = list(data) if columns is None else columns
    rows = np.column_stack([time] + [data[name] for name in names])
    np.savetxt(path, rows, header="time " + " ".join(names), comments="")


def edge(old, new):
    return lambda time: VDD * np.interp(time, [CHANGE, CHANGE + 1e-9], [old, new])


def write_change(folder, change, tau, tone=None, levels=None, reference_levels=None, new=NEW, **run):
    tone = TONES[change] if tone is None else tone
    old_level, new_level = LEVELS[change] if levels is None else levels
    reference_levels = (LEVELS[change][1],) * 2 if reference_levels is None else reference_levels
    write_trace(Path(folder) / f"range_switch_{change}.txt", tone,
                lambda time: phasor_after_change(time, OLD, new, tau), edge(old_level, new_level), **run)
    write_trace(Path(folder) / f"range_switch_{change}_ref.txt", tone,
                lambda time: np.full(time.shape, NEW), edge(*reference_levels))


def write_both(folder, tau_ab=0.5e-6, tau_ba=1.0e-6, **run):
    write_change(folder, "ab", tau_ab, **run)
    write_change(folder, "ba", tau_ba)


# KNOWN ANSWERS
# A 50 % error decaying with tau falls to 5.6 % at 2.19 tau. Each cycle reads about its
# middle, so tau = 0.5 us settles after the cycle ending at 1.0 us (4 MHz), and tau = 1 us
# after the cycle ending at 2.0 us (2 MHz).
@pytest.mark.parametrize("tau_ab, tau_ba, ab_us, ba_us", [
    (0.5e-6, 1.0e-6, 1.0, 2.0),
    (1.0e-6, 0.5e-6, 2.25, 1.0),
])
def test_known_settling_in_both_orders(tmp_path, capsys, tau_ab, tau_ba, ab_us, ba_us):
    write_both(tmp_path, tau_ab, tau_ba)
    figures, refusals = settling.measure_range_switch(tmp_path, VDD, CHANGE)
    assert refusals == []
    assert figures["ab_us"] == pytest.approx(ab_us, abs=1e-6)
    assert figures["ba_us"] == pytest.approx(ba_us, abs=1e-6)
    assert "lies 5" in capsys.readouterr().out


def test_a_decaying_dc_step_is_not_counted(tmp_path):
    write_both(tmp_path, step=0.05)
    figures, _ = settling.measure_range_switch(tmp_path, VDD, CHANGE)
    assert figures["ab_us"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("step", [0.05, -0.05])
def test_the_step_a_change_leaves_is_printed_beside(tmp_path, step):
    # 50 mV decaying with 1 us averages 44.2 mV over the first 0.25 us cycle, 31.6 % of 0.14 V;
    # the tone takes its new phasor at once, so no change of amplitude leaks into the means
    write_both(tmp_path, tau_ab=1e-12, step=step)
    figures, _ = settling.measure_range_switch(tmp_path, VDD, CHANGE)
    assert figures["step_ab_pct"] == pytest.approx(31.6, abs=0.3)
    # no step: only the tone's own decaying change of amplitude leaks into the means
    assert figures["step_ba_pct"] < 3.0


def test_a_change_that_never_settles_prints_its_length(tmp_path):
    # the new range's phasor with its sign flipped, and 8 % too small
    write_change(tmp_path, "ab", 0.5e-6, new=-NEW)
    write_change(tmp_path, "ba", 0.5e-6, new=0.92 * NEW)
    figures, refusals = settling.measure_range_switch(tmp_path, VDD, CHANGE)
    assert refusals == []
    assert figures["ab_us"] == pytest.approx(10.0)
    assert figures["ba_us"] == pytest.approx(10.0)


# WRONG BENCH
def test_a_swapped_edge_fails(tmp_path):
    write_both(tmp_path)
    write_change(tmp_path, "ab", 0.5e-6, levels=(1, 0))
    with pytest.raises(settling.TraceError, match="ab run"):
        settling.measure_range_switch(tmp_path, VDD, CHANGE)


def test_a_reference_that_changes_range_fails(tmp_path):
    write_both(tmp_path)
    write_change(tmp_path, "ba", 0.5e-6, reference_levels=(1, 0))
    with pytest.raises(settling.TraceError, match="ba reference"):
        settling.measure_range_switch(tmp_path, VDD, CHANGE)


def test_a_change_at_another_time_fails(tmp_path):
    write_both(tmp_path)
    with pytest.raises(settling.TraceError):
        settling.measure_range_switch(tmp_path, VDD, CHANGE + 1e-6)


def test_a_tone_other_than_the_new_centre_is_refused(tmp_path):
    write_both(tmp_path)
    write_change(tmp_path, "ab", 0.5e-6, tone=TONES["ba"])
    _, refusals = settling.measure_range_switch(tmp_path, VDD, CHANGE)
    assert any(reason.startswith("ab reference: phasor moves") for reason in refusals)


# NOT OPERATING
@pytest.mark.parametrize("run, where", [
    ({"ready": np.where(np.linspace(0, STOP, 16001) < 12e-6, 0.0, VDD)}, "at the change"),
    ({"outcm": np.where(np.linspace(0, STOP, 16001) < 12e-6, 0.45, 0.3)}, "ab run: output common mode"),
])
def test_not_operating_before_or_after_the_change_is_refused(tmp_path, run, where):
    write_both(tmp_path, **run)
    _, refusals = settling.measure_range_switch(tmp_path, VDD, CHANGE)
    assert any(where in reason for reason in refusals)


def test_main_prints_no_figure_when_refused(tmp_path, monkeypatch, capsys):
    write_both(tmp_path, outcm=0.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert settling.main(["range_switch", "--release", str(CHANGE)]) == 0
    out = capsys.readouterr().out
    assert "ab_us =" not in out and "ba_us =" not in out
    assert "no figure" in out


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    write_both(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert settling.main(["range_switch", "--release", str(CHANGE)]) == 0
    out = capsys.readouterr().out
    assert "ab_us = 1.0000" in out and "ba_us = 2.0000" in out


# MISSING OR GARBLED
def test_a_missing_reference_fails(tmp_path, monkeypatch):
    write_both(tmp_path)
    (tmp_path / "range_switch_ba_ref.txt").unlink()
    with pytest.raises(settling.TraceError):
        settling.measure_range_switch(tmp_path, VDD, CHANGE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert settling.main(["range_switch", "--release", str(CHANGE)]) != 0


def test_a_garbled_run_fails(tmp_path, monkeypatch):
    write_both(tmp_path)
    path = tmp_path / "range_switch_ab.txt"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert settling.main(["range_switch", "--release", str(CHANGE)]) != 0


def test_a_trace_without_range_b_fails(tmp_path):
    write_both(tmp_path)
    write_trace(tmp_path / "range_switch_ab_ref.txt", TONES["ab"], lambda time: np.full(time.shape, NEW),
                edge(1, 1), columns=["vout", "ready", "pd", "outcm"])
    with pytest.raises(settling.TraceError, match="range_b"):
        settling.measure_range_switch(tmp_path, VDD, CHANGE)


def test_a_run_shorter_than_its_reference_fails(tmp_path):
    write_both(tmp_path)
    path = tmp_path / "range_switch_ba.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:14001]) + "\n")
    with pytest.raises(settling.TraceError, match="differ in length"):
        settling.measure_range_switch(tmp_path, VDD, CHANGE)
