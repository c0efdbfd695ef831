import math
import re
from dataclasses import dataclass

import numpy as np

from netlist import parse_value, size_um

KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")

# The r3_cmc resistors also report sw_mman, because the plain library leaves nsmm at 1 with
# the mismatch switched off, and a draw of 1 must not be taken for one sigma there.
DRAWS = {"sg13_lv_nmos": ("n", "nsg13_lv_nmos", ("delvto", "factuo", "l", "w")),
         "sg13_lv_pmos": ("n", "nsg13_lv_pmos", ("delvto", "factuo", "l", "w")),
         "rppd": ("n", "nr1", ("nsmm_rsh", "nsmm_w", "nsmm_l", "sw_mman")),
         "rhigh": ("n", "nr1", ("nsmm_rsh", "nsmm_w", "nsmm_l", "sw_mman")),
         "cap_cmim": ("c", "c1", ("c", "scale"))}


# KIT RESISTORS, TYPICAL
@dataclass(frozen=True)
class Resistor:
    sheet: float             # ohm/sq, rsh_* of res_typ
    cell_width: float        # um, added to w by the kit subckt (weff)
    model_width: float       # um, xw of the r3_cmc card, added again inside the model
    contact: float           # ohm m, rzspec, one contact is rzspec / w
    sheet_sigma: float       # %um, smm_rsh
    width_sigma: float       # um^1.5, smm_w
    length_sigma: float      # um^1.5, smm_l


RESISTORS = {"rppd": Resistor(260.0, 0.006, 0.006, 35e-6, 1.5, 0.01, 0.01),
             "rhigh": Resistor(1360.0, -0.04, -0.04, 80e-6, 5.0, 0.01, 0.01)}
KAPPA = 1.85
BEND_SPACE_UM = 0.18

# KIT MIM CAPACITOR, TYPICAL
CMIM_AREA = 1.5e-15                      # F/um^2, cap_carea
CMIM_PERIMETER = 40e-18                  # F/um, CJSW of cmim_core


class ReadbackError(Exception):
    pass


@dataclass
class Instance:
    path: str
    owner: str
    device: object


# WALKING THE HIERARCHY
def kit_instances(cells, cell, prefix):
    found = []
    for device in cells[cell].devices:
        if not device.name.startswith("x"):
            continue
        path = f"{prefix}.{device.name}" if prefix else device.name
        if device.model in KIT_MODELS:
            found.append(Instance(path, cell, device))
        elif device.model in cells:
            found.extend(kit_instances(cells, device.model, path))
    return found


# NGSPICE LINES
def vector_name(number, param):
    return f"rb{number}_{param}"


def print_lines(instances):
    """Control lines printing every draw, to follow an analysis (op): the capacitance reads
    0 before one. echo gives six digits only, so the values go through let and print."""
    lines = ["set numdgt=12"]
    for number, instance in enumerate(instances):
        letter, inner, params = DRAWS[instance.device.model]
        for param in params:
            name = vector_name(number, param)
            lines.append(f"let {name} = @{letter}.{instance.path}.{inner}[{param}]")
            lines.append(f"print {name}")
    return lines


def read(log, instances, require_drawn=False):
    printed = {}
    for match in re.finditer(r"^\s*(rb\d+_\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        printed[match.group(1)] = match.group(2)

    draws = {}
    for number, instance in enumerate(instances):
        _, _, params = DRAWS[instance.device.model]
        values = {}
        for param in params:
            name = vector_name(number, param)
            if name not in printed:
                raise ReadbackError(f"{instance.path}: no {param} in the log")
            try:
                value = float(printed[name])
            except ValueError:
                raise ReadbackError(f"{instance.path}: {param} reads {printed[name]!r}") from None
            if not math.isfinite(value):
                raise ReadbackError(f"{instance.path}: {param} reads {value}")
            values[param] = value
        if require_drawn and not drawn(instance.device.model, values):
            raise ReadbackError(f"{instance.path} ({instance.device.model}) has no mismatch draw; "
                                "the header may lack the mismatch libraries")
        draws[instance.path] = values
    return draws


def drawn(model, values):
    """False for a draw the kit gives without mismatch: delvto 0 and factuo 1, nsmm exactly 1
    (plain library, or mm_ok=0) or 0 (the model default), a capacitor scale of 1."""
    if model in RESISTORS:
        sigmas = [values[p] for p in ("nsmm_rsh", "nsmm_w", "nsmm_l")]
        return values["sw_mman"] != 0 and not any(s in (0.0, 1.0) for s in sigmas)
    if model == "cap_cmim":
        return values["scale"] != 1.0
    return values["delvto"] != 0.0 and values["factuo"] != 1.0


# RESISTORS
def resistor_lengths(device):
    """(W, L) in um that the kit subckt hands to r3_cmc, bends included."""
    kit = RESISTORS[device.model]
    bends = parse_value(device.params.get("b", "0"))
    width = size_um(device, "w") + kit.cell_width
    length = (bends + 1) * size_um(device, "l") + (2 / KAPPA * width + BEND_SPACE_UM) * bends
    return width, length


def resistor_value(device, draws=None):
    """Resistance in ohm at zero bias and 27 C, for nsmm draws or without mismatch. The kit
    draws nsmm around one, so a mismatch instance sits one sigma high on average."""
    kit = RESISTORS[device.model]
    count = parse_value(device.params.get("m", "1"))
    width, length = resistor_lengths(device)
    on = draws is not None and draws.get("sw_mman", 1) != 0
    rsh, dw, dl = (draws["nsmm_rsh"], draws["nsmm_w"], draws["nsmm_l"]) if on else (0.0, 0.0, 0.0)

    body_width = width + kit.model_width + dw * kit.width_sigma / math.sqrt(count * length)
    body_length = length + dl * kit.length_sigma / math.sqrt(count * width)
    sheet = kit.sheet * math.exp(0.01 * rsh * kit.sheet_sigma / math.sqrt(count * length * width))
    # r3_cmc scales r0 by 1 - dfinf sqrt(dp) and divides it out again in the body current, so
    # the zero-bias body resistance carries no depletion factor.
    body = sheet * body_length / body_width
    contacts = 2 * kit.contact / (size_um(device, "w") * 1e-6)
    return (body + contacts) / count


def resistor_deviation(device, draws):
    return resistor_value(device, draws) / resistor_value(device) - 1


def resistor_sigma(device):
    """Relative one sigma of the resistance, the three draws in quadrature."""
    base = {"nsmm_rsh": 0.0, "nsmm_w": 0.0, "nsmm_l": 0.0}
    steps = [resistor_deviation(device, {**base, key: 1.0}) for key in base]
    return float(np.sqrt(np.sum(np.square(steps))))


# CAPACITORS
def capacitor_value(device):
    width, length = size_um(device, "w"), size_um(device, "l")
    return CMIM_AREA * width * length + 2 * CMIM_PERIMETER * (width + length)


def capacitor_deviation(device, c_read):
    return c_read / capacitor_value(device) - 1


# MOS
def mos_draw(device, draws):
    """(delvto in V, factuo - 1, length change in um, width change in um)."""
    return (draws["delvto"], draws["factuo"] - 1, draws["l"] * 1e6 - size_um(device, "l"),
            draws["w"] * 1e6 - size_um(device, "w"))
