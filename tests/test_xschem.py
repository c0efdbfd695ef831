import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
CELLS = ROOT / "cells"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
INPUTS = {"ip", "in", "qp", "qn", "en", "range_b", "side"}
OUTPUTS = {"outp", "outn"}
SUPPLIES = {"vdd", "vss"}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def ports():
    for line in (CELLS / "ormira.spice").read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "ormira"]:
            return fields[2:]
    pytest.fail("cells/ormira.spice holds no .subckt ormira")


def netlist_testbench(folder, pdk_root):
    """Netlist ormira_tb.sch in batch mode into folder, with an empty HOME and no display."""
    home = folder / "home"
    home.mkdir(parents=True)
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment.update(HOME=str(home), PDK_ROOT=str(pdk_root))
    command = [tool("xschem"), "-x", "-q", "-r", "-n", "-s", "--rcfile", str(XSCHEM / "xschemrc"),
               "-o", str(folder), "-N", "ormira_tb.spice", str(XSCHEM / "ormira_tb.sch")]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    return result, folder / "ormira_tb.spice"


def check_netlisting(result, path):
    # xschem exits with 0 after a failed rc file or a missing symbol, so its messages are read too
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert path.exists(), log
    text = path.read_text()
    for message in ("error", "not found"):
        assert message not in log.lower(), log
    assert "IS MISSING" not in text, text
    return text


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem")
    result, path = netlist_testbench(folder, PDK_ROOT)
    return check_netlisting(result, path)


# SYMBOL
def symbol_pins():
    pins = {}
    for line in (XSCHEM / "ormira.sym").read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)", line)
        if match:
            x = (float(match[1]) + float(match[3])) / 2
            y = (float(match[2]) + float(match[4])) / 2
            pins[match[5]] = (x, y, match[6])
    return pins


def test_symbol_has_every_port_once():
    assert sorted(symbol_pins()) == sorted(ports())


def test_symbol_pins_sit_by_direction():
    for name, (x, y, direction) in symbol_pins().items():
        if name in INPUTS:
            assert (direction, x < 0) == ("in", True), name
        elif name in OUTPUTS:
            assert (direction, x > 0) == ("out", True), name
        else:
            assert direction == "inout", name
            assert (y < 0) == (name == "vdd"), name


def test_symbol_format_follows_the_port_order():
    text = (XSCHEM / "ormira.sym").read_text()
    format_line = re.search(r'^format="@name (.*) ormira"$', text, re.MULTILINE)
    assert format_line, "ormira.sym has no format line ending in the subcircuit name"
    assert format_line[1].split() == [f"@@{port}" for port in ports()]
    assert "type=primitive" in text


# NETLIST
def test_instance_uses_the_subcircuit_in_port_order(netlist):
    instances = [line.split() for line in netlist.splitlines() if line.split()[:1] == ["xdut"]]
    assert len(instances) == 1, netlist
    expected = ["GND" if port == "vss" else port for port in ports()]
    assert instances[0][1:] == expected + ["ormira"]


def test_netlist_takes_ormira_from_the_cells(netlist):
    assert not re.search(r"^\s*\.subckt\s+ormira\s", netlist, re.MULTILINE | re.IGNORECASE)
    includes = re.findall(r"^\s*\.include\s+(\S+)", netlist, re.MULTILINE)
    assert sorted(Path(path) for path in includes) == sorted(CELLS.glob("ormira*.spice"))


def test_netlist_loads_the_kit_at_typical(netlist):
    libraries = re.findall(r"^\s*\.lib\s+(\S+)\s+(\S+)", netlist, re.MULTILINE)
    models = NGSPICE_KIT / "models"
    assert sorted(libraries) == sorted([(str(models / "cornerCAP.lib"), "cap_typ"),
                                        (str(models / "cornerDIO.lib"), "dio_tt"),
                                        (str(models / "cornerMOSlv.lib"), "mos_tt"),
                                        (str(models / "cornerRES.lib"), "res_typ")])


def test_a_missing_kit_fails_the_netlisting(tmp_path):
    result, path = netlist_testbench(tmp_path, tmp_path / "nokit")
    with pytest.raises(AssertionError):
        check_netlisting(result, path)


# SIMULATION AT TYPICAL
def test_image_rejection_at_typical(netlist, tmp_path):
    ngspice = tool("ngspice")
    for name in OSDI_FILES:
        assert (NGSPICE_KIT / "osdi" / name).exists(), f"missing kit model {name}"
    settings = ["set num_threads=1", "set ng_nomodcheck"]
    settings += [f"osdi {NGSPICE_KIT / 'osdi' / name}" for name in OSDI_FILES]
    (tmp_path / ".spiceinit").write_text("\n".join(settings) + "\n")
    (tmp_path / "ormira_tb.spice").write_text(netlist)

    result = subprocess.run([ngspice, "-b", "ormira_tb.spice"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"frequency_mhz", "irr_2mhz_db", "irr_band_db", "gain_2mhz_db"}, log

    assert float(figures["frequency_mhz"]) == pytest.approx(2.0)
    assert float(figures["irr_2mhz_db"]) >= 40.0
    assert float(figures["irr_band_db"]) >= 40.0
    # A dead OTA still passes both tones at about -24 dB with their ratio intact, so the gain is checked too.
    assert float(figures["gain_2mhz_db"]) > 0.0
