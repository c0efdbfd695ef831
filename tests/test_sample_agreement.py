import math
import random
import re

import numpy as np
import pytest

import mismatch
import netlist
import sample_agreement
from conftest import ROOT, design_parameters
from model import parameters

CASES = ROOT / "tests" / "cases"
BRANCHES = parameters.BRANCHES


def extracted_style_core():
    """The drawn core's schematic in the style of an extraction: every device renumbered in a
    shuffled order, every inner net renamed, every other switch with drain and source swapped,
    and plain C parasitics. Returns the text and {X name: schematic name}."""
    text = (ROOT / "cells" / "ormira_ppf.spice").read_text()
    core = netlist.read_netlist(text)[netlist.PPF_CELL]
    inner = sorted({n for d in core.devices for n in d.nodes} - set(core.ports) - {"range_a"})
    nets = {net: f"net_{number}_n{3 * number + 1}" for number, net in enumerate(inner)}
    order = list(core.devices)
    random.Random(17).shuffle(order)
    names, lines = {}, [f".subckt {core.name} {' '.join(core.ports)}"]
    swapped = 0
    for number, device in enumerate(order):
        nodes = [nets.get(n, n) for n in device.nodes]
        if device.model == "sg13_lv_nmos" and device.nodes[1] == "range_a":
            swapped += 1
            if swapped % 2:
                nodes[0], nodes[2] = nodes[2], nodes[0]
        sizes = " ".join(f"{k}={v}" for k, v in device.params.items())
        lines.append(f"X{number} {' '.join(nodes)} {device.model} {sizes}")
        names[f"x{number}"] = device.name
    lines += [f"Cw0 {nets['s1ip']} qp 4.6e-16", f"Cw1 {nets['s2qn_m']} vss 2.1e-15", f".ends {core.name}"]
    return "\n".join(lines), names


def cells_text():
    core, names = extracted_style_core()
    return "\n".join([core, (CASES / "follower_extracted.spice").read_text(),
                      (CASES / "sample_top.spice").read_text()]), names


def schematic_name(path, names):
    return names[path.rsplit(".", 1)[1]]


def test_each_instance_maps_to_its_branch_by_nets():
    text, names = cells_text()
    mapping = sample_agreement.map_instances(netlist.read_netlist(text))
    for stage in range(3):
        for branch in BRANCHES:
            tag = f"{stage + 1}{branch}"
            assert [schematic_name(p, names) for p in mapping.resistors[(stage, branch)]] == [f"xr{tag}"]
            assert [schematic_name(p, names) for p in mapping.switches[(stage, branch)]] == [f"xs{tag}"]
            # fixed units first, then the switched ones
            units = [schematic_name(p, names) for p in mapping.units[(stage, branch)]]
            assert sorted(units[:2]) == [f"xc{tag}_f0", f"xc{tag}_f1"]
            assert sorted(units[2:]) == [f"xc{tag}_s0", f"xc{tag}_s1"]
    # by the filter input that each drives, whatever its name
    drives = {"ip": "xfqp", "in": "xfqn", "qp": "xfin", "qn": "xfip"}
    for branch, instance in drives.items():
        parts = mapping.followers[branch]
        assert (len(parts["device"]), len(parts["source"]), len(parts["switch"])) == (8, 12, 1)
        assert all(p.startswith(f"xdut.{instance}.") for group in parts.values() for p in group)
        gates = {part: {mapping.devices[p].nodes[1] for p in group} for part, group in parts.items()}
        assert gates == {"device": {"in"}, "source": {"nbias"}, "switch": {"pd"}}


def test_a_follower_on_no_filter_input_is_refused():
    text, _ = cells_text()
    text = text.replace("xfin qp fb ", "xfin qp fz ")
    with pytest.raises(sample_agreement.BenchError, match="no free input"):
        sample_agreement.map_instances(netlist.read_netlist(text))


def plain_draws(mapping):
    draws = {}
    for path, device in mapping.devices.items():
        if device.model in ("rppd", "rhigh"):
            draws[path] = {"nsmm_rsh": 0.0, "nsmm_w": 0.0, "nsmm_l": 0.0, "sw_mman": 1.0}
        elif device.model == "cap_cmim":
            draws[path] = {"c": 2.9e-12, "scale": 1.0}
        else:
            draws[path] = {"delvto": 0.0, "factuo": 1.0, "l": netlist.size_um(device, "l") * 1e-6,
                           "w": netlist.size_um(device, "w") * 1e-6}
    return draws


def test_one_finger_moves_its_part_mean_and_spread(params):
    # One of the eight follower fingers at x of its own threshold sigmas: the part moves by
    # x / sqrt(8) of the part's sigma, and the scatter about the fingers' mean is 7 x^2 / 8.
    text, _ = cells_text()
    mapping = sample_agreement.map_instances(netlist.read_netlist(text))
    plain = plain_draws(mapping)
    drawn = {path: dict(values) for path, values in plain.items()}
    finger = mapping.followers["qp"]["device"][3]
    own = mismatch.mos_sigmas(mapping.devices[finger])[0]
    x = 2.5
    drawn[finger]["delvto"] = x * own
    deviations, sigmas = sample_agreement.sample_deviations(params, mapping, drawn, plain)
    column, part = BRANCHES.index("qp"), parameters.FOLLOWER_PARTS.index("device")
    assert deviations.follower[0, column, part, 0] == pytest.approx(x / math.sqrt(8), rel=1e-9)
    assert sigmas["f_qp_device_vt"] == pytest.approx(x / math.sqrt(8), rel=1e-9)
    spread = deviations.follower_spread[0, column, part]
    assert spread[0, 0] == pytest.approx(7 * x ** 2 / 8, rel=1e-9)
    assert np.count_nonzero(np.abs(spread) > 1e-12) == 1
    assert np.count_nonzero(np.abs(deviations.follower) > 1e-9) == 1
    # nothing else moved: the filter's parts read back as drawn
    assert np.abs(deviations.r).max() < 1e-12 and np.abs(deviations.ron).max() < 1e-9
    assert all(not units.any() for units in deviations.c_units.values())


def test_a_longer_switch_moves_its_branch_ron(params):
    # A core switch 2 nm longer moves its branch's Ron by the measured slope per um, alone.
    text, _ = cells_text()
    mapping = sample_agreement.map_instances(netlist.read_netlist(text))
    plain = plain_draws(mapping)
    drawn = {path: dict(values) for path, values in plain.items()}
    switch = mapping.switches[(1, "in")][0]
    drawn[switch]["l"] += 0.002e-6
    deviations, _ = sample_agreement.sample_deviations(params, mapping, drawn, plain)
    slope = params.stages[1]["in"].ron_per_l
    assert deviations.ron[0, 1, BRANCHES.index("in")] == pytest.approx(slope * 0.002, rel=1e-6)
    assert np.count_nonzero(np.abs(deviations.ron) > 1e-9) == 1


def test_shifts_are_taken_from_each_sides_own_run_without_mismatch():
    frequencies = np.linspace(1.6e6, 2.4e6, 5)
    circuit = {b: (frequencies, np.array([54.0, 54.5, 55.0, 54.6, 54.2])) for b in "ab"}
    plain = {b: (frequencies, np.array([54.2, 54.6, 55.1, 54.7, 54.4])) for b in "ab"}
    model = {b: (np.array([54.05, 54.5, 55.0, 54.6, 54.1]), np.array([54.2, 54.6, 55.1, 54.7, 54.3]))
             for b in "ab"}
    shifts = sample_agreement.compare(circuit, plain, model)
    assert shifts["a"]["low"] == pytest.approx((-0.2, -0.15))
    assert shifts["a"]["high"] == pytest.approx((-0.2, -0.2))
    # each side's minimum against its own: 54.0 - 54.2 and 54.05 - 54.2
    assert shifts["b"]["minimum"] == pytest.approx((-0.2, -0.15))
    lines, figures = sample_agreement.report(shifts, circuit, {"x": 1.0, "y": -1.0}, 3, 0.0012)
    assert "diff_a_db = 0.0500" in figures and "signed_a_db = 0.0500" in figures
    assert "z_rms = 1.000" in figures and "nbias_shift_mv = 1.2000" in figures
    assert any(re.match(r"# range a: model against transistors at the band minimum: 0\.750", line)
               for line in lines)


# THE SIDE CELL
def side_cells_text():
    core, _ = extracted_style_core()
    return "\n".join([core, (CASES / "follower_extracted.spice").read_text(),
                      (CASES / "side_extracted.spice").read_text(), (CASES / "sample_top_side.spice").read_text()])


def test_each_side_path_maps_to_the_branch_it_feeds_by_nets():
    # The side cell's fingers between the pin that feeds a branch at side = 0 and that branch's
    # follower gate; the off copies on the same gate and the drivers stay out.
    cells = netlist.read_netlist(side_cells_text())
    mapping = sample_agreement.map_instances(cells)
    side = cells[netlist.SIDE_CELL]
    gates = {"ip": "gip", "in": "gin", "qp": "gqp", "qn": "gqn"}
    mapped = set()
    for branch, gate in gates.items():
        parts = mapping.followers[branch]
        assert (len(parts["side_n"]), len(parts["side_p"])) == (2, 8)
        for part, model in (("side_n", "sg13_lv_nmos"), ("side_p", "sg13_lv_pmos")):
            for path in parts[part]:
                assert path.startswith("xdut.xside.")
                device = mapping.devices[path]
                assert device.model == model and {device.nodes[0], device.nodes[2]} == {branch, gate}
                mapped.add(device.name)
    onto_gates = {d.name for d in side.devices if d.model.startswith("sg13_") and set(d.nodes[::2]) & set(gates.values())}
    assert mapped < onto_gates and len(onto_gates - mapped) == 40
    # the followers still map by the filter input that they drive
    assert all(p.startswith("xdut.xfqp.") for p in mapping.followers["ip"]["device"])


def test_a_longer_side_finger_moves_its_branch_side_part(params):
    # One of the eight PMOS fingers of the qn path 2 nm longer: the part moves by one finger's
    # length sigma over sqrt(8) a finger, so x / sqrt(8) with x = 1 in the part's sigma of
    # 2 nm / sqrt(8); nothing else moves.
    data = design_parameters()
    for name in ("a", "b"):
        follower = data["follower"][name]
        for part in parameters.SIDE_PARTS:
            follower["parts"][part] = follower["parts"]["switch"]
    sided = parameters.from_dict(data)
    mapping = sample_agreement.map_instances(netlist.read_netlist(side_cells_text()))
    plain = plain_draws(mapping)
    drawn = {path: dict(values) for path, values in plain.items()}
    finger = mapping.followers["qn"]["side_p"][5]
    drawn[finger]["l"] += 0.002e-6
    deviations, sigmas = sample_agreement.sample_deviations(sided, mapping, drawn, plain)
    column, part = BRANCHES.index("qn"), parameters.FOLLOWER_PARTS.index("side_p")
    expected = (0.002 / 8) / (0.002 / math.sqrt(8))
    assert deviations.follower[0, column, part, 2] == pytest.approx(expected, rel=1e-6)
    assert sigmas["f_qn_side_p_l"] == pytest.approx(expected, rel=1e-6)
    assert np.count_nonzero(np.abs(deviations.follower) > 1e-9) == 1
    # a model without the side path refuses draws that it cannot take
    with pytest.raises(sample_agreement.BenchError, match="side_n"):
        sample_agreement.sample_deviations(params, mapping, drawn, plain)
