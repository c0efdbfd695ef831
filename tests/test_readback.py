import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import mismatch  # noqa: E402
import netlist  # noqa: E402
import readback  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS_FILE = CASES / "readback_cells.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"

# Seed 16 puts the sheet and width draws of both resistors, the capacitor and the finger's
# threshold and length between 0.4 and 2.5 sigma, with width draws of both signs. Seed 8 does
# the same with both width draws positive, and the other seeds below 16 leave one under 0.4.
SEED = 16
LIBRARIES = {"plain": ("mos_tt", "res_typ", "cap_typ"),
             "mismatch": ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch")}
STEP = 1e-3                  # V, resistor DC step either way
FREQUENCY = 1e6
VGS, VDS = 0.75, 0.6
WIDTH_SIGMA_UM = 0.004       # sg13g2_lv_nmos_dw_mm
TOLERANCE = 0.05             # of one sigma


def cells():
    return netlist.read_netlist(CELLS_FILE.read_text())


def device(name):
    for instance in readback.kit_instances(cells(), "readback_top", "xdut"):
        if instance.path == name:
            return instance.device
    raise KeyError(name)


# HIERARCHY AND LOG
def test_kit_instances_of_an_extracted_hierarchy():
    found = readback.kit_instances(cells(), "readback_top", "xdut")
    assert [(i.path, i.owner, i.device.model) for i in found] == [
        ("xdut.x0.x0", "readback_passives", "rppd"),
        ("xdut.x0.x1", "readback_passives", "rhigh"),
        ("xdut.x0.x2", "readback_passives", "cap_cmim"),
        ("xdut.x1.x0", "readback_finger", "sg13_lv_nmos")]
    assert found[3].device.params["w"] == "10u"
    assert [i.path for i in readback.kit_instances(cells(), "readback_finger", "")] == ["x0"]


def test_print_lines_name_the_kit_devices():
    lines = readback.print_lines(readback.kit_instances(cells(), "readback_top", "xdut"))
    for expected in ("let rb0_nsmm_rsh = @n.xdut.x0.x0.nr1[nsmm_rsh]",
                     "let rb1_nsmm_w = @n.xdut.x0.x1.nr1[nsmm_w]",
                     "let rb2_c = @c.xdut.x0.x2.c1[c]",
                     "let rb3_delvto = @n.xdut.x1.x0.nsg13_lv_nmos[delvto]",
                     "let rb3_l = @n.xdut.x1.x0.nsg13_lv_nmos[l]",
                     "print rb3_factuo"):
        assert expected in lines


MADE_UP_LOG = """Circuit: * readback
rb0_nsmm_rsh = 1.523000000000e+00
rb0_nsmm_w = -2.100000000000e-01
rb0_nsmm_l = 9.000000000000e-01
rb0_sw_mman = 1.000000000000e+00
rb1_nsmm_rsh = 2.000000000000e+00
rb1_nsmm_w = 1.500000000000e+00
rb1_nsmm_l = 3.000000000000e-01
rb1_sw_mman = 1.000000000000e+00
rb2_c = 2.898172494656e-12
rb2_scale = 1.000115083915e+00
rb3_delvto = 4.354362648495e-03
rb3_factuo = 9.967310000000e-01
rb3_l = 1.326165046371e-07
rb3_w = 9.994910000000e-06
"""


def test_read_a_made_up_log():
    found = readback.kit_instances(cells(), "readback_top", "xdut")
    draws = readback.read(MADE_UP_LOG, found, require_drawn=True)
    assert draws["xdut.x0.x0"] == {"nsmm_rsh": 1.523, "nsmm_w": -0.21, "nsmm_l": 0.9, "sw_mman": 1.0}
    assert draws["xdut.x0.x2"]["c"] == 2.898172494656e-12
    vt, beta, length, width = readback.mos_draw(found[3].device, draws["xdut.x1.x0"])
    assert (vt, beta) == pytest.approx((4.354362648495e-3, -3.269e-3), rel=1e-9)
    assert (length, width) == pytest.approx((2.6165046371e-3, -5.09e-3), rel=1e-8)


@pytest.mark.parametrize("edit,message", [
    (("rb3_factuo = 9.967310000000e-01\n", ""), "no factuo"),
    (("rb2_c = 2.898172494656e-12", "rb2_c = nan"), "nan"),
    (("rb1_nsmm_l = 3.000000000000e-01", "rb1_nsmm_l = inf"), "inf")])
def test_read_refuses_a_missing_or_broken_value(edit, message):
    found = readback.kit_instances(cells(), "readback_top", "xdut")
    with pytest.raises(readback.ReadbackError, match=message):
        readback.read(MADE_UP_LOG.replace(*edit), found)


@pytest.mark.parametrize("edit", [
    ("rb3_delvto = 4.354362648495e-03", "rb3_delvto = 0.000000000000e+00"),
    ("rb3_factuo = 9.967310000000e-01", "rb3_factuo = 1.000000000000e+00"),
    ("rb0_nsmm_w = -2.100000000000e-01", "rb0_nsmm_w = 1.000000000000e+00"),
    ("rb1_nsmm_l = 3.000000000000e-01", "rb1_nsmm_l = 0.000000000000e+00"),
    ("rb1_sw_mman = 1.000000000000e+00", "rb1_sw_mman = 0.000000000000e+00"),
    ("rb2_scale = 1.000115083915e+00", "rb2_scale = 1.000000000000e+00")])
def test_an_undrawn_instance_is_refused_only_on_request(edit):
    found = readback.kit_instances(cells(), "readback_top", "xdut")
    log = MADE_UP_LOG.replace(*edit)
    readback.read(log, found)
    with pytest.raises(readback.ReadbackError, match="no mismatch draw"):
        readback.read(log, found, require_drawn=True)


# CONVERSIONS
def test_resistor_without_mismatch_does_not_move():
    resistor = device("xdut.x0.x0")
    assert readback.resistor_deviation(resistor, {"nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 1.0,
                                                  "sw_mman": 0.0}) == 0.0
    # sheet draw up, width draw up: R rises with the sheet and falls with the width
    assert readback.resistor_deviation(resistor, {"nsmm_rsh": 1.0, "nsmm_w": 0.0, "nsmm_l": 0.0}) > 0
    assert readback.resistor_deviation(resistor, {"nsmm_rsh": 0.0, "nsmm_w": 1.0, "nsmm_l": 0.0}) < 0
    # 2 um by 77 um: sheet 0.121 %, width 0.057 %, length 0.009 %, diluted by the contacts
    assert readback.resistor_sigma(resistor) == pytest.approx(1.34e-3, rel=0.01)


# MEASUREMENT IN NGSPICE
def run(folder, libraries, body, control):
    for path in (MODELS / "cornerMOSlv.lib", OSDI / "psp103.osdi", OSDI / "r3_cmc.osdi"):
        assert path.is_file(), f"{path} is missing"
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck"] +
        [f"osdi {OSDI}/{name}.osdi" for name in ("psp103", "r3_cmc")]) + "\n")
    mos, res, cap = libraries
    deck = "\n".join([
        "* readback check",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".option seed={SEED}",
        body, ".control", *control, ".endc", ".end", ""])
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return result.stdout


def measured(log):
    values = {m.group(1): float(m.group(2))
              for m in re.finditer(r"^(m_\w+) = (\S+)$", log, re.MULTILINE)}
    assert values, log[-3000:]
    return values


def measure_control(extra=(), lines=()):
    """R from a DC step either way, C in AC, the drain currents at the working point."""
    currents = ["vd", *extra]
    return ["set numdgt=12", "op",
            *[f"let m_up_{name} = i({name})" for name in ("vr", "vh", *currents)],
            *[f"print m_up_{name}" for name in ("vr", "vh", *currents)],
            *lines,
            f"alter vr dc=-{STEP}", f"alter vh dc=-{STEP}", "op",
            "let m_down_vr = i(vr)", "let m_down_vh = i(vh)", "print m_down_vr", "print m_down_vh",
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            f"let m_c = -imag(i(vc)) / (2 * pi * {FREQUENCY})", "print m_c"]


BENCH = f"""
.include {CELLS_FILE}
xdut ra 0 ha 0 ca d g 0 readback_top
vr ra 0 dc {STEP}
vh ha 0 dc {STEP}
vc ca 0 dc 0 ac 1
vd d 0 dc {VDS}
vg g 0 dc {VGS}
"""


def resistances(values):
    return {name: -2 * STEP / (values[f"m_up_{name}"] - values[f"m_down_{name}"]) for name in ("vr", "vh")}


def finger_copy(name, drain, finger, w_um, l_um, delvto=0.0, factuo=1.0):
    sizes = " ".join(f"{key}={finger.params[key]}" for key in ("as", "ad", "ps", "pd"))
    return (f"v{name} {drain} 0 dc {VDS}\n"
            f"x{name} {drain} g 0 0 bound_lv_nmos w={w_um!r}u l={l_um!r}u {sizes} "
            f"delvto={delvto!r} factuo={factuo!r}")


def test_readback_matches_measured_deviations(tmp_path):
    # At this seed the test fails on a sign slip on the width term (0.4 sigma on rppd, 0.9 sigma
    # on rhigh) or on rppd's length term (0.07 sigma), and on rhigh without its bends, whose
    # sigmas would come out 4.5 times too large. The nominal checks catch a wrong width offset,
    # bend spacing, contact resistance or capacitor perimeter. A wrong instance or parameter,
    # or a capacitance read before the analysis, fails as well. The exponential on the sheet
    # draw is far below the tolerance at these draws, so the forced-draw test covers it.
    found = readback.kit_instances(cells(), "readback_top", "xdut")
    rppd, rhigh, cmim, finger = (i.device for i in found)

    log = run(tmp_path / "mismatch", LIBRARIES["mismatch"], BENCH,
              measure_control(lines=readback.print_lines(found)))
    draws = readback.read(log, found, require_drawn=True)
    sample = measured(log)

    # draws of order one sigma
    rppd_draws, rhigh_draws = draws["xdut.x0.x0"], draws["xdut.x0.x1"]
    for values in (rppd_draws, rhigh_draws):
        assert all(0.4 < abs(values[k]) < 2.5 for k in ("nsmm_rsh", "nsmm_w"))
    vt_sigma, beta_sigma, l_sigma = mismatch.mos_sigmas(finger)
    vt, beta, length, width = readback.mos_draw(finger, draws["xdut.x1.x0"])
    assert 0.4 < abs(vt / vt_sigma) < 2.5 and 0.4 < abs(length / l_sigma) < 2.5
    c_sigma = mismatch.cmim_sigma([cmim])
    assert 0.4 < abs(readback.capacitor_deviation(cmim, draws["xdut.x0.x2"]["c"]) / c_sigma) < 2.5

    # the plain run, with copies of the finger for the prediction and its sigma
    w_um, l_um = netlist.size_um(finger, "w"), netlist.size_um(finger, "l")
    copies = {"wrap": (w_um, l_um, 0.0, 1.0),
              "pred": (w_um + width, l_um + length, vt, 1 + beta),
              "svt": (w_um, l_um, vt_sigma, 1.0),
              "sbeta": (w_um, l_um, 0.0, 1 + beta_sigma),
              "sl": (w_um, l_um + l_sigma, 0.0, 1.0),
              "sw": (w_um + WIDTH_SIGMA_UM, l_um, 0.0, 1.0)}
    body = "\n".join([BENCH, mismatch.wrapper_subckt(MODELS)] +
                     [finger_copy(name, f"d{name}", finger, *settings) for name, settings in copies.items()])
    plain_log = run(tmp_path / "plain", LIBRARIES["plain"], body,
                    measure_control(extra=[f"v{name}" for name in copies], lines=readback.print_lines(found)))
    plain = measured(plain_log)
    with pytest.raises(readback.ReadbackError, match="no mismatch draw"):
        readback.read(plain_log, found, require_drawn=True)

    report = {}

    # resistors
    for name, resistor, path in (("vr", rppd, "xdut.x0.x0"), ("vh", rhigh, "xdut.x0.x1")):
        nominal = resistances(plain)[name]
        assert nominal == pytest.approx(readback.resistor_value(resistor), rel=1e-6)
        actual = resistances(sample)[name] / nominal - 1
        predicted = readback.resistor_deviation(resistor, draws[path])
        sigma = readback.resistor_sigma(resistor)
        report[resistor.model] = (actual / sigma, predicted / sigma)

    # capacitor
    nominal = plain["m_c"]
    assert nominal == pytest.approx(readback.capacitor_value(cmim), rel=1e-6)
    report["cap_cmim"] = ((sample["m_c"] / nominal - 1) / c_sigma,
                          readback.capacitor_deviation(cmim, draws["xdut.x0.x2"]["c"]) / c_sigma)

    # MOS finger
    current = {name: -value for name, value in plain.items() if name.startswith("m_up_v")}
    kit = current["m_up_vd"]
    assert current["m_up_vwrap"] == pytest.approx(kit, rel=1e-6)
    i_sigma = math.sqrt(sum((current[f"m_up_v{k}"] - kit) ** 2 for k in ("svt", "sbeta", "sl", "sw")))
    report["sg13_lv_nmos"] = ((-sample["m_up_vd"] - kit) / i_sigma, (current["m_up_vpred"] - kit) / i_sigma)

    for model, (actual, predicted) in report.items():
        print(f"{model}: measured {actual:+.5f} sigma, read back {predicted:+.5f} sigma")
    for model, (actual, predicted) in report.items():
        assert abs(actual - predicted) < TOLERANCE, f"{model}: measured {actual:+.4f}, read back {predicted:+.4f} sigma"


def forced_subckt(model):
    """The kit's own mismatch subckt of model, renamed, with its nsmm draws set by parameters."""
    text = (MODELS / "resistors_mod_mismatch.lib").read_text()
    block = re.search(rf"^\.subckt {model} 1 2 bn$.*?^\.ends {model}$", text, re.MULTILINE | re.DOTALL)
    assert block, f"no subckt {model} in the kit"
    lines, count = re.subn(r"nsmm_(rsh|w|l)='gauss\([^']*\)'", r"nsmm_\1=forced_\1", block.group(0))
    assert count == 3
    lines = lines.replace(f".subckt {model} 1 2 bn", f".subckt forced_{model} 1 2 bn forced_rsh=0 forced_w=0 forced_l=0")
    return lines.replace(f".ends {model}", f".ends forced_{model}")


FORCED = {"rsh": (40.0, 0.0, 0.0), "w": (0.0, -40.0, 0.0), "l": (0.0, 0.0, 40.0), "all": (-12.0, 25.0, -30.0)}


def test_resistor_formula_at_forced_draws(tmp_path):
    # Far out, the exponential on the sheet draw shows: at 40 sigma it adds 0.9 sigma to rppd
    # and 2.3 sigma to rhigh over 1 + x, so a linear sheet term fails here, as does a sign slip
    # or a wrong sqrt(W) or sqrt(L) scale on the width and length terms.
    resistors = {i.device.model: i.device for i in readback.kit_instances(cells(), "readback_passives", "")
                 if i.device.model in readback.RESISTORS}
    body, sources = [], []
    for model, resistor in resistors.items():
        sizes = " ".join(f"{key}={resistor.params[key]}" for key in ("w", "l", "b"))
        body += [forced_subckt(model), f"vkit_{model} kit_{model} 0 dc {STEP}",
                 f"xkit_{model} kit_{model} 0 0 {model} {sizes}"]
        sources.append(f"vkit_{model}")
        for name, (rsh, width, length) in FORCED.items():
            node = f"{name}_{model}"
            body += [f"v{node} {node} 0 dc {STEP}",
                     f"x{node} {node} 0 0 forced_{model} {sizes} forced_rsh={rsh} forced_w={width} forced_l={length}"]
            sources.append(f"v{node}")
    control = (["set numdgt=12", "op"] + [f"let m_up_{s} = i({s})" for s in sources] +
               [f"print m_up_{s}" for s in sources] + [f"alter {s} dc=-{STEP}" for s in sources] + ["op"] +
               [f"let m_down_{s} = i({s})" for s in sources] + [f"print m_down_{s}" for s in sources])
    values = measured(run(tmp_path / "forced", LIBRARIES["plain"], "\n".join(body), control))

    def resistance(source):
        return -2 * STEP / (values[f"m_up_{source}"] - values[f"m_down_{source}"])

    for model, resistor in resistors.items():
        nominal = resistance(f"vkit_{model}")
        assert nominal == pytest.approx(readback.resistor_value(resistor), rel=1e-6)
        sigma = readback.resistor_sigma(resistor)
        for name, (rsh, width, length) in FORCED.items():
            actual = resistance(f"v{name}_{model}") / nominal - 1
            predicted = readback.resistor_deviation(resistor, {"nsmm_rsh": rsh, "nsmm_w": width, "nsmm_l": length})
            assert abs(actual - predicted) < TOLERANCE * sigma, f"{model} {name}: {actual / sigma:+.4f} sigma measured"
