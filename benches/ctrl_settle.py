#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import model_params  # noqa: E402
import netlist  # noqa: E402
import settling  # noqa: E402

RTL = [ROOT / "tb" / "ormira_ctrl_cosim.sv", ROOT / "rtl" / "ormira_ctrl.sv"]
TOP = ROOT / "cells" / "ormira.spice"

CLOCK_PERIOD_NS = 25.0
TONE_HZ = 2.83e6              # between the ranges' centres, so one tone serves both ranges
AMPLITUDE = 0.05
COMMON_MODE = 0.75
Q_OFFSET = 2e-3               # the largest differential offset on Q that the interface allows
STOP_US = 16.0
REFERENCE_STOP_US = 10.0
REFERENCE_FROM_US = 5.0
MEAN_TOLERANCE = 0.10         # per-cycle mean, share of the settled amplitude
STEADY_FRACTION = 0.25

# STIMULUS
# Each strobe is high for one clock period, centred between rising edges. The threshold is 64,
# so channel 10 takes high-side injection (side = 1) and channel 100 low-side.
THRESHOLD = 64
RESET_RELEASE_US = 0.1
RESET_AGAIN_US = 15.005       # asserted mid-run, off the clock edge
RX_ON_US = 0.5
STROBES = [
    # (time in us, chan, wide)
    (0.3, 10, 0),             # in power-down: side = 1, range A
    (6.0, 10, 1),             # range change to B
    (10.0, 100, 1),           # side change to 0
    (10.5, 100, 0),           # range change to A during the count
]
EXPECTED_RISES = 3
# The settings that settled is high in, each with a run that holds it from the start
REFERENCES = [(0, 1), (1, 1), (0, 0)]    # (range_b, side)


class BenchError(Exception):
    pass


# DECK
def pwl(points, vdd):
    """A PWL source text from (time in us, level 0 or 1) steps, with 1 ns edges."""
    text, level = [f"0 {points[0][1] * vdd:g}"], points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        text += [f"{time * 1e-6:.9g} {level * vdd:g}", f"{time * 1e-6 + 1e-9:.9g} {new * vdd:g}"]
        level = new
    return "pwl(" + " ".join(text) + ")"


def stimulus(vdd):
    """{input net: PWL text} of the controller's inputs."""
    sources = {
        "rst_n": pwl([(0, 0), (RESET_RELEASE_US, 1), (RESET_AGAIN_US, 0)], vdd),
        "rx_on": pwl([(0, 0), (RX_ON_US, 1)], vdd),
    }
    strobe = [(0, 0)]
    for time, _, _ in STROBES:
        strobe += [(time, 1), (time + CLOCK_PERIOD_NS * 1e-3, 0)]
    sources["chan_load"] = pwl(strobe, vdd)
    for bit in range(7):
        sources[f"chan{bit}"] = pwl([(0, 0)] + [(t - 0.01, (chan >> bit) & 1) for t, chan, _ in STROBES], vdd)
    sources["wide"] = pwl([(0, 0)] + [(t - 0.01, wide) for t, _, wide in STROBES], vdd)
    return sources


def controller_inputs():
    """The input vector's nets, most significant bit first, as the cosim wrapper packs them."""
    threshold = [f"threshold{bit}" for bit in range(6, -1, -1)]
    return ["clk", "rst_n", "rx_on", *[f"chan{bit}" for bit in range(6, -1, -1)], "wide", "chan_load", *threshold]


def input_sources(range_b, side):
    """The I/Q sources through 1 kohm. Q turns round with side, as the LO side that the PLL
    reads from the same register does, and the mixer's offset on Q stays."""
    return [
        f"vip sip 0 dc {COMMON_MODE} sin({COMMON_MODE} {AMPLITUDE} {TONE_HZ:g} 0 0 90)",
        f"vin sin 0 dc {COMMON_MODE} sin({COMMON_MODE} {AMPLITUDE} {TONE_HZ:g} 0 0 270)",
        f"bqp sqp 0 v = {COMMON_MODE + Q_OFFSET / 2:g} + {AMPLITUDE:g}*(1-2*v({side})/{{vdd}})*sin(2*pi*{TONE_HZ:g}*time)",
        f"bqn sqn 0 v = {COMMON_MODE - Q_OFFSET / 2:g} - {AMPLITUDE:g}*(1-2*v({side})/{{vdd}})*sin(2*pi*{TONE_HZ:g}*time)",
        "rip sip ip 1k", "rin sin in 1k", "rqp sqp qp 1k", "rqn sqn qn 1k",
    ]


def common(header, cells):
    return [f".include {header}", f".include {cells}", f".include {TOP}",
            "vdd vdd 0 {vdd}",
            "xdut ip in qp qn outp outn en range_b side vdd 0 ormira", f".include {netlist.WIRES}",
            "rload outp outn 20k", "cloadp outp 0 2p", "cloadn outn 0 2p"]


def controlled_deck(header, cells, vvp, vdd):
    """The transistors driven by the controller through d_cosim."""
    sources = stimulus(vdd)
    lines = ["* Ormira controller with the transistors through d_cosim", *common(header, cells),
             f"vclk clk 0 pulse(0 {{vdd}} {CLOCK_PERIOD_NS / 2:g}n 0.1n 0.1n {CLOCK_PERIOD_NS / 2 - 0.1:g}n "
             f"{CLOCK_PERIOD_NS:g}n)"]
    lines += [f"v{net} {net} 0 {text}" for net, text in sources.items()]
    lines += [f"vthreshold{bit} threshold{bit} 0 {((THRESHOLD >> bit) & 1) * vdd:g}" for bit in range(7)]
    inputs = controller_inputs()
    digital = [f"d_{net}" for net in inputs]
    lines += [f"abridge [{' '.join(inputs)}] [{' '.join(digital)}] to_logic",
              ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}",
              f"actrl [{' '.join(digital)}] [d_en d_range_b d_side d_settled] controller",
              f'.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]',
              "aout [d_en d_range_b d_side d_settled] [en range_b side settled] to_level",
              ".model to_level dac_bridge out_low=0 out_high={vdd}",
              *input_sources("range_b", "side")]
    # Icarus cannot step back in time, so a rejected analog step after a clock edge stops the
    # run ("time reversal in Icarus Shim VPI", met at fast on the range change with a 10 ns
    # step). A 1 ns step keeps the solver from rejecting one.
    return deck_end(lines, STOP_US, "controlled.txt", "v(en) v(range_b) v(side) v(settled)", max_step="1n")


def reference_deck(header, cells, range_b, side):
    """The transistors with en high and the setting held from the start."""
    lines = [f"* Ormira held at range_b = {range_b}, side = {side}", *common(header, cells),
             "ven en 0 {vdd}", f"vrb range_b 0 {{{range_b}*vdd}}", f"vside side 0 {{{side}*vdd}}",
             *input_sources("range_b", "side")]
    return deck_end(lines, REFERENCE_STOP_US, "reference.txt", "")


def deck_end(lines, stop_us, output, controls, max_step="10n"):
    return "\n".join(lines + [
        ".control", f"save v(outp) v(outn) {controls}".strip(), "set wr_singlescale", "set wr_vecnames",
        f"tran 1n {stop_us:g}u 0 {max_step}",
        f"linearize v(outp) v(outn) {controls}".strip(),
        "let vout = v(outp) - v(outn)",
        *(f"let {name} = v({name})" for name in ("en", "range_b", "side", "settled") if controls),
        f"wrdata {output} vout {'en range_b side settled' if controls else ''}".strip(),
        ".endc", ".end", ""])


# MEASUREMENT
def reference_phasor(trace):
    """(phasor, mean) of a held run's steady cycles; fails when they still move."""
    start = np.ceil(REFERENCE_FROM_US * 1e-6 * TONE_HZ) / TONE_HZ
    _, means, phasors = settling.cycle_fit(trace["time"], trace["vout"], TONE_HZ, start)
    middle = np.median(phasors.real) + 1j * np.median(phasors.imag)
    spread = np.max(np.abs(phasors - middle)) / np.abs(middle)
    if spread > STEADY_FRACTION * settling.PHASOR_TOLERANCE:
        raise BenchError(f"a held run still moves by {spread * 100:.2f} % after {REFERENCE_FROM_US:g} us")
    return middle, float(np.median(means))


def edges(time, signal, vdd):
    """(times of rising edges, times of falling edges) of a logic trace."""
    high = np.asarray(signal) > vdd / 2
    turns = np.nonzero(high[1:] != high[:-1])[0]
    rising = [float(time[i + 1]) for i in turns if high[i + 1]]
    falling = [float(time[i + 1]) for i in turns if not high[i + 1]]
    return rising, falling


def settle_margins(trace, references, vdd):
    """[(settled rise in s, margin in s, setting, settling in s)] for each rise of settled: the
    time from the output settling after the last change of en, range_b or side to settled
    rising, and the time that the output took from that change."""
    time = trace["time"]
    changes = sorted(set(sum((sum(edges(time, trace[name], vdd), []) for name in ("en", "range_b", "side")), [])))
    rises, _ = edges(time, trace["settled"], vdd)
    period = 1 / TONE_HZ
    result = []
    for rise in rises:
        before = [t for t in changes if t < rise]
        if not before:
            raise BenchError(f"settled rises at {rise * 1e6:.3f} us before any control has changed")
        change = before[-1]
        after = [t for t in changes if t > rise]
        end = after[0] if after else time[-1]
        index = int(np.searchsorted(time, rise))
        setting = (int(trace["range_b"][index] > vdd / 2), int(trace["side"][index] > vdd / 2))
        if trace["en"][index] < vdd / 2:
            raise BenchError(f"settled rises at {rise * 1e6:.3f} us with en low")
        if setting not in references:
            raise BenchError(f"settled rises at {rise * 1e6:.3f} us in a setting with no held run: {setting}")
        reference, level = references[setting]
        start = np.ceil(change / period) * period
        window = time <= end
        starts, means, phasors = settling.cycle_fit(time[window], trace["vout"][window], TONE_HZ, start)
        amplitude = np.abs(reference)
        outside = (np.abs(phasors - reference) / amplitude > settling.PHASOR_TOLERANCE) | \
                  (np.abs(means - level) / amplitude > MEAN_TOLERANCE)
        settled = settling.settled_after(outside, starts, period, 0.0)
        output_settled = end if settled is None else max(settled, change)
        result.append((rise, rise - output_settled, setting, output_settled - change))
    return result


def check_controls(trace, vdd):
    """Fail unless the controller ran: en rose once after the release and settled rose as often
    as the stimulus asks."""
    rises, _ = edges(trace["time"], trace["settled"], vdd)
    if len(rises) != EXPECTED_RISES:
        raise BenchError(f"settled rose {len(rises)} times, the stimulus asks for {EXPECTED_RISES}")
    if trace["settled"][-1] > vdd / 2 or trace["en"][-1] > vdd / 2:
        raise BenchError("settled or en still high after the reset")


# RUN
def compile_controller(folder):
    """The controller compiled into the folder of the run that loads it. ngspice lowercases
    the model line, so d_cosim gets the file's bare name, which the run's folder resolves."""
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "ormira_ctrl.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "ormira_ctrl_cosim", "-o", str(vvp), *map(str, RTL)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


def main():
    header, cells, work, vdd = model_params.signoff_environment()
    try:
        controlled = work / "controlled"
        vvp = compile_controller(controlled)
        references = {}
        for range_b, side in REFERENCES:
            folder = work / f"held_{range_b}{side}"
            model_params.run(folder, "run", reference_deck(header.resolve(), cells.resolve(), range_b, side))
            references[(range_b, side)] = reference_phasor(settling.read_trace(folder / "reference.txt"))
        log = model_params.run(controlled, "run", controlled_deck(header.resolve(), cells.resolve(), vvp.name, vdd))
        if "Unable to open input file" in log:
            raise BenchError("Icarus could not load the compiled controller, see controlled/run.log")
        trace = settling.read_trace(controlled / "controlled.txt")
        check_controls(trace, vdd)
        margins = settle_margins(trace, references, vdd)
    except (BenchError, model_params.MeasureError, settling.TraceError) as error:
        print(f"ctrl_settle: {error}", file=sys.stderr)
        return 1
    for rise, margin, (range_b, side), took in margins:
        print(f"# settled rises at {rise * 1e6:.3f} us in range_b = {range_b}, side = {side}, "
              f"{margin * 1e6:.3f} us after the output settled, {took * 1e6:.3f} us after the change")
    # the first rise follows en, the others a change of range_b or side
    print(f"margin_us = {min(m[1] for m in margins) * 1e6:.4f}")
    print(f"wake_us = {margins[0][3] * 1e6:.4f}")
    print(f"change_us = {max(m[3] for m in margins[1:]) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
