import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import draws, parameters, ppf, reference, search, stage  # noqa: E402
from model.network import Element, MultiPort, Network  # noqa: E402

X = 0.01


# ONE STAGE AGAINST THE REFERENCE
def test_peak_sits_at_b_max():
    b = np.linspace(0.99, 1.01, 40001)
    irr = stage.stage_irr_db(b, X)
    assert b[np.argmax(irr)] == pytest.approx(reference.b_max(X), abs=1e-6)


def test_peak_is_four_over_x_squared():
    peak = stage.stage_irr_db(reference.b_max(X), X)[0]
    assert abs(peak - 10 * math.log10(4 / X ** 2)) < 0.2
    assert peak == pytest.approx(reference.db(reference.irr_peak(X)), abs=1e-6)


@pytest.mark.parametrize("b", [0.25, 0.5, 0.8, 0.95, 1.05, 1.25, 2.0, 4.0])
def test_curve_follows_the_closed_forms(b):
    model = stage.stage_irr_db(b, X)[0]
    assert model == pytest.approx(reference.db(reference.irr_both(b, X)), abs=1e-6)
    # away from the peak the amplitude error sets the curve, near it the phase error
    assert model <= min(reference.db(reference.irr_amplitude(b, X)), reference.db(reference.irr_phase(b, X))) + 1e-9


@pytest.mark.parametrize("b", [0.25, 4.0])
def test_amplitude_form_rules_far_from_the_peak(b):
    assert stage.stage_irr_db(b, X)[0] == pytest.approx(reference.db(reference.irr_amplitude(b, X)), abs=0.01)


def test_curve_moves_with_x():
    assert stage.stage_irr_db(1.0, 0.02)[0] == pytest.approx(stage.stage_irr_db(1.0, X)[0] - 6.02, abs=0.05)


def test_stage_command_prints_pairs_over_the_range():
    result = subprocess.run([sys.executable, "-m", "model", "stage", "--x", "0.01"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    pairs = np.array([[float(v) for v in line.split()] for line in result.stdout.splitlines()])
    assert pairs.shape[1] == 2 and pairs.shape[0] > 50
    assert pairs[0, 0] == pytest.approx(0.25) and pairs[-1, 0] == pytest.approx(4.0)
    assert np.all(np.diff(pairs[:, 0]) > 0)
    assert pairs[:, 1].max() == pytest.approx(46.0, abs=0.2)


# NODAL EQUATIONS
def test_divider_by_nodal_equations():
    network = Network([Element("top", "in", "mid", "r", 1e3), Element("bottom", "mid", "0", "r", 3e3)], ["in"])
    voltages = network.solve(np.array([1.0]), {"in": np.ones((1, 1))})
    assert voltages[0, 0, network.index["mid"]] == pytest.approx(0.75)


def test_rc_pole():
    network = Network([Element("r", "in", "out", "r", 1e3), Element("c", "out", "0", "c", 1e-9)], ["in"])
    omega = np.array([1e6])
    out = network.solve(omega, {"in": np.ones((1, 1))})[0, 0, 0]
    assert out == pytest.approx(1 / (1 + 1j), rel=1e-12)


def test_adjoint_equals_direct_injection():
    elements = [Element("a", "in", "x", "r", 2e3), Element("b", "x", "y", "c", 1e-9),
                Element("c", "y", "0", "r", 5e3), Element("d", "x", "0", "c", 2e-10),
                MultiPort("m", ["x", "y"], [[1e-4, -2e-5], [3e-5, 2e-4]], [[0, 1e-10], [0, 0]])]
    network = Network(elements, ["in"])
    omega = np.array([2e6])
    z, held = network.adjoint(omega, {"y": 1.0})
    # push 1 A into x with the source at zero: Y V = e_x
    free, _ = network.matrices(omega)
    direct = np.linalg.solve(free[0, 0], np.eye(2)[network.index["x"]])
    assert z[0, 0, network.index["x"]] == pytest.approx(direct[network.index["y"]], rel=1e-12)
    through = network.solve(omega, {"in": np.ones((1, 1))})[0, 0, network.index["y"]]
    assert held[0, 0, 0] == pytest.approx(through, rel=1e-12)


# PARAMETERS
def design_parameters():
    """Parameters in the shape of Ormira's at typical, for the tests."""
    units = {1: 2.9e-12, 2: 2.05e-12, 3: 1.45e-12}
    following = {"ip": "qp", "qp": "in", "in": "qn", "qn": "ip"}
    stages = []
    for number in (1, 2, 3):
        stages.append({b: {"to": following[b], "r": 1e4, "r_bulk_c": 1.8e-14, "r_sigma": 1.34e-3,
                           "c_fixed": [units[number]] * 2, "c_switched": [units[number]] * 2,
                           "c_unit_sigma": [2.3e-4] * 4, "c_sigma": {"a": 1.15e-4, "b": 1.6e-4},
                           "ron": 126.0, "ron_sigma": 1.2e-2, "off_g": 0.0, "off_c": 1e-17, "r_keep": 2e6}
                       for b in parameters.BRANCHES})
    parts = {"device": {"rout_up": 384.8, "gain_up": 0.876, "rout_down": 392.4, "gain_down": 0.878},
             "source": {"rout_up": 385.8, "gain_up": 0.877, "rout_down": 390.3, "gain_down": 0.877}}
    follower = {"level": 0.35, "rout": 388.0, "gain": 0.877, "noise": 2.6e-9, "parts": parts}
    summer = {}
    for name, centre in (("a", 2e6), ("b", 4e6)):
        y = 2 * math.pi * centre * 1e-12
        load = {o: {b: [0.0, y if o == b else 0.0] for b in parameters.BRANCHES} for o in parameters.BRANCHES}
        weight = {b: [1.86 if b in ("ip", "qp") else -1.86, 0.0] for b in parameters.BRANCHES}
        summer[name] = {"frequency": centre, "load": load, "weight": weight, "noise": 2e-8}
    return {"format": parameters.FORMAT, "corner": {"name": "tt", "vdd": 1.2, "temp": 27},
            "ranges": {"a": {"low": 1.6e6, "centre": 2e6, "high": 2.4e6},
                       "b": {"low": 3.2e6, "centre": 4e6, "high": 4.8e6}},
            "sources": {"r": 1e3}, "stages": stages,
            "follower": {"a": follower, "b": copy.deepcopy(follower)}, "summer": summer}


@pytest.fixture
def params():
    return parameters.from_dict(design_parameters())


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(design_parameters())[:-40])
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("follower"),
    lambda d: d["stages"].pop(),
    lambda d: d["stages"][0]["qp"].pop("r"),
    lambda d: d["stages"][1]["in"].update(r=-1e4),
    lambda d: d["stages"][2]["ip"].update(to="xx"),
    lambda d: d["stages"][0]["ip"].update(c_unit_sigma=[1e-4]),
    lambda d: d["summer"]["b"]["weight"].update(qn="loud"),
    lambda d: d["follower"]["a"].update(rout=float("nan")),
    lambda d: d["follower"]["b"]["parts"].pop("source"),
    lambda d: d.update(format="another format"),
])
def test_incomplete_parameters_fail(change):
    data = design_parameters()
    change(data)
    with pytest.raises(parameters.ParameterError):
        parameters.from_dict(data)


def test_command_refuses_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model", "irr", str(tmp_path / "absent.json")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no parameter file" in result.stderr


# THE THREE-STAGE FILTER
def test_nominal_filter_rejects_the_image(params):
    for name in parameters.RANGES:
        irr = ppf.irr_db(params, name, ppf.band(params, name))[0]
        assert irr.min() > 50


def test_zeros_sit_where_the_stages_put_them(params):
    # range A: the switched halves double each stage's capacitor
    for frequency in (1 / (2 * math.pi * 1e4 * 4 * c) for c in (2.9e-12, 2.05e-12, 1.45e-12)):
        near = ppf.irr_db(params, "a", [frequency])[0, 0]
        assert near > 75


def test_gain_follows_the_summer_and_followers(params):
    gain = ppf.gain_db(params, "a", [2e6])[0, 0]
    assert 0 < gain < 20 * math.log10(1.86 * 0.877 * 2)


def test_opposite_deviation_costs_more_than_common(params):
    common = ppf.Deviations()
    common.r[0, 0, :] = 0.004
    opposite = ppf.Deviations()
    opposite.r[0, 0, :] = [0.004, -0.004, 0.004, -0.004]
    frequencies = ppf.band(params, "a")
    nominal = ppf.irr_db(params, "a", frequencies).min()
    assert ppf.irr_db(params, "a", frequencies, common).min() == pytest.approx(nominal, abs=0.5)
    assert ppf.irr_db(params, "a", frequencies, opposite).min() < nominal - 1


def test_noise_refers_to_the_differential_input(params):
    table = ppf.noise(params, "a", 2e6)
    parts = sum(v ** 2 for k, v in table.items() if k != "total")
    assert table["total"] == pytest.approx(math.sqrt(parts), rel=1e-9)
    # the four 1 kohm sources refer to the differential I input as one 1 kohm, 4.07 nV/rtHz at 27 C
    assert table["sources"] == pytest.approx(4.07e-9, rel=0.02)
    assert table["PPF stage 1 resistors"] > 0 and table["summer"] > 0


# PATTERNS
def test_bench_patterns_match_the_bound_bench():
    sys.path.insert(0, str(ROOT / "tools"))
    import bound
    assert search.bench_patterns_signs() == bound.patterns()


def test_bench_pattern_moves_i_and_q_opposite():
    vectors = search.element_space()
    signs = dict(zip((v.name for v in vectors), search.bench_pattern((+1, -1, -1), vectors)))
    assert signs["stage 1 ip R"] == 1 and signs["stage 1 qp C"] == -1 and signs["stage 1 in switch"] == 1
    assert signs["stage 2 ip R"] == -1 and signs["stage 2 qn R"] == 1
    assert signs["stage 3 ip R"] == 0
    assert signs["follower ip device"] == -1 and signs["follower ip source"] == -1
    assert signs["follower qp device"] == 1


def test_basis_search_lands_on_stage_one_and_the_followers(params):
    result = search.basis_search(params, "a")
    worst_five = [vector for _, vector in result.losses[:5]]
    assert all(v.kind == "follower" or v.stage == 0 for v in worst_five)
    assert {"stage 1", "followers"} <= set(search.pattern_stages(result))
    bench = search.bench_patterns(params, "a").min(axis=1).min()
    assert result.pattern_db < result.nominal_db - 2
    assert result.pattern_db == pytest.approx(bench, abs=0.3)


# DRAWS
def test_draws_repeat_with_the_seed(params):
    first = draws.band_minimum(params, draws.draw(params, 20, 7))
    second = draws.band_minimum(params, draws.draw(params, 20, 7))
    other = draws.band_minimum(params, draws.draw(params, 20, 8))
    assert np.array_equal(first["a"], second["a"])
    assert not np.array_equal(first["a"], other["a"])


def test_draws_spread_about_nominal(params):
    minimum = draws.band_minimum(params, draws.draw(params, 200, 3))
    nominal = ppf.irr_db(params, "a", ppf.band(params, "a")).min()
    assert minimum["a"].max() <= nominal + 0.5
    assert 0.05 < minimum["a"].std() < 1.0


def test_yield_counts_both_bands():
    minimum = {"a": np.array([45.0, 39.0, 50.0, 41.0]), "b": np.array([45.0, 50.0, 39.9, 40.0])}
    assert draws.yield_share(minimum) == pytest.approx(50.0)


def test_chunks_give_the_same_answer(params, monkeypatch):
    deviations = draws.draw(params, 12, 5)
    whole = ppf.irr_db(params, "b", [4e6], copy.deepcopy(deviations))
    monkeypatch.setattr(ppf, "CHUNK", 5)
    assert np.allclose(ppf.irr_db(params, "b", [4e6], deviations), whole)
