#!/usr/bin/env python3
"""Checks of benches/amp_tia.sp, the hand estimate of A1 in the TIA at tt, and the trim budget."""

import argparse
import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amp_tt  # noqa: E402

BENCH = amp_tt.ROOT / "benches/amp_tia.sp"
BOLTZMANN = 1.380649e-23
SIGNAL = 16e3
R4 = 1e6
CF = 2.5e-12
CDIODE = 25e-12
CLOAD = 10e-12
R3 = 40e3

# feedback ladder of the plan (Legar architecture, section Trim range)
LADDER_BASE = 0.700e6
LADDER_STEP = 12.5e3
LADDER_TOP_CODE = 63
SPARE_CODES = 2

CORNERS = {"tt": (2000.0, 27.0), "slow_cold": (2300.0, -40.0), "fast_hot": (1700.0, 85.0)}

# linear stand-in for tia_amp, of known return ratio
STAND_IN = {"gm": 1e-3, "r": 1e7, "c": 63.66e-12, "rout": 2e3}


def resistor_factor(corner):
    """res_xhigh_po at a corner against tt at 27 C, from the kit's sheet resistance and tc1, tc2."""
    sheet, celsius = CORNERS[corner]
    tc1 = -1.47e-3 - 5e-7 * sheet
    delta = celsius - 27.0
    return sheet / 2000.0 * (1 + tc1 * delta + 2.7e-6 * delta ** 2)


def solve(matrix, vector):
    """Two unknowns by Cramer's rule."""
    (a, b), (c, d) = matrix
    det = a * d - b * c
    return ((vector[0] * d - b * vector[1]) / det, (a * vector[1] - c * vector[0]) / det)


def stand_in_network(frequency, injected=None, current=None):
    """Nodes out and inn with the stand-in amplifier, all phasors.

    With injected set, the stand-in's controlled source is driven by it instead of by inn
    (for the return ratio). current is a dict of currents into out and inn.
    """
    s = 2j * math.pi * frequency
    stage = STAND_IN["gm"] / (1 / STAND_IN["r"] + s * STAND_IN["c"])
    feedback = 1 / R4 + s * CF
    ground_in = 1 / R3 + s * CDIODE
    out_load = s * CLOAD + 1 / STAND_IN["rout"]
    current = current or {}
    # The source is stage*(0 - inn) behind rout, or stage*injected when the loop is broken.
    if injected is None:
        matrix = ((out_load + feedback, -feedback + stage / STAND_IN["rout"]), (-feedback, ground_in + feedback))
        vector = (current.get("out", 0), current.get("inn", 0))
    else:
        matrix = ((out_load + feedback, -feedback), (-feedback, ground_in + feedback))
        vector = (current.get("out", 0) + stage * injected / STAND_IN["rout"], current.get("inn", 0))
    return solve(matrix, vector)


def stand_in_exact():
    def loop(frequency):
        _, inn = stand_in_network(frequency, injected=1.0)
        return inn

    crossing = unity(loop)
    out, _ = stand_in_network(SIGNAL, current={"inn": -1.0})
    transimpedance = abs(out)
    noise = 0.0
    kt4 = 4 * BOLTZMANN * 300.15
    for conductance, nodes in ((1 / R4, ("inn", "out")), (1 / R3, ("inn",))):
        current = {nodes[0]: 1.0}
        if len(nodes) == 2:
            current[nodes[1]] = -1.0
        out, _ = stand_in_network(SIGNAL, current=current)
        noise += kt4 * conductance * abs(out) ** 2
    return {
        "crossover_khz": crossing / 1e3,
        "phase_margin_deg": 180 + math.degrees(cmath.phase(loop(crossing))),
        "z_mohm": transimpedance / 1e6,
        "input_noise_pa": math.sqrt(noise) / transimpedance * 1e12,
    }


def stand_in_deck():
    part = STAND_IN
    lines = BENCH.read_text().splitlines()
    return "\n".join([
        "* benches/amp_tia.sp with a linear stand-in for tia_amp",
        amp_tt.header().replace(f".include {amp_tt.NETLIST}\n", ""),
        ".subckt tia_amp inp inn out ibias vdd vss",
        f"gstage 0 x inp inn {part['gm']}",
        f"rstage x 0 {part['r']} noisy=0",
        f"cstage x 0 {part['c']}",
        "estage source 0 x 0 1",
        f"rout source out {part['rout']} noisy=0",
        "rbias ibias vss 1k noisy=0",
        ".ends tia_amp",
        *lines[1:],
        "",
    ])


def kit_resistor(corner):
    """Four 10 kOhm res_xhigh_po units at a corner, their resistance and whether the body makes noise."""
    section = {"tt": "tt", "slow_cold": "hh", "fast_hot": "ll"}[corner]
    celsius = CORNERS[corner][1]
    units = "\n".join(f"x{index} n{index} n{index + 1} 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74" for index in range(4))
    deck = "\n".join([
        f"* four res_xhigh_po units, {section} at {celsius} C",
        f".lib {amp_tt.KIT} {section}",
        f".temp {celsius}",
        "vdrive n0 0 dc 0.016 ac 1",
        units,
        "vsense n4 0 0",
        "rload n0 0 1meg",
        ".control",
        "op",
        "let value = 0.016/i(vsense)",
        'echo "kit_r3 = $&value"',
        "noise v(n0) vdrive lin 1 16e3 16e3 1",
        "print all",
        ".endc",
        ".end",
        "",
    ])
    values = amp_tt.run(f"kit_r3_{corner}.sp", deck)
    body = [name for name in values if name.startswith("onoise_r.") and "rbody" in name]
    return values["kit_r3"], bool(body)


def unity(function, low=1e2, high=1e9):
    return amp_tt.unity(function, low, high)


def hand_tt(model, values, roles, noise_nv):
    """Loop gain, transimpedance and input noise at tt from the amplifier's hand model."""
    kelvin = 300.15
    amplifier_input = sum(values[f"op.{d.name}.cgg"] for d in roles["pair_inn"]) / 2
    input_capacitance = CDIODE + amplifier_input
    loaded = dict(model)
    loaded["c2"] = model["c2"] + CF * input_capacitance / (CF + input_capacitance)
    c1, c2, cc = loaded["c1"], loaded["c2"], loaded["cc"]
    loaded["p2"] = loaded["gm6"] * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))

    def admittances(frequency):
        s = 2j * math.pi * frequency
        return 1 / R4 + s * CF, 1 / R3 + s * input_capacitance

    def loop(frequency):
        feedback, ground_in = admittances(frequency)
        return amp_tt.gain(loaded, frequency, 3) * feedback / (feedback + ground_in)

    crossing = unity(loop)
    feedback, ground_in = admittances(SIGNAL)
    gain16 = amp_tt.gain(model, SIGNAL, 3)
    transimpedance = abs(1 / (feedback + (feedback + ground_in) / gain16))
    kt4 = 4 * BOLTZMANN * kelvin
    noise = kt4 / R3 + kt4 / R4 + (noise_nv * 1e-9) ** 2 * abs(feedback + ground_in) ** 2
    return {
        "crossover_khz": crossing / 1e3,
        "phase_margin_deg": 180 + math.degrees(cmath.phase(loop(crossing))),
        "z_mohm": transimpedance / 1e6,
        "input_noise_pa": math.sqrt(noise) * 1e12,
        "ideal_z_mohm": abs(1 / feedback) / 1e6,
    }


def transimpedance(r4, factor, gbw):
    """|Z| at 16 kHz in hold mode, with A1 as an integrator of gain-bandwidth gbw."""
    s = 2j * math.pi * SIGNAL
    feedback = 1 / r4 + s * CF
    ground_in = 1 / (R3 * factor) + s * CDIODE
    gain16 = gbw / (1j * SIGNAL) if gbw else math.inf
    return abs(1 / (feedback + (feedback + ground_in) / gain16))


def needed_code(factor, gbw):
    """Ladder code (as a real number) at which |Z| is 1 MOhm."""
    low, high = 0.3e6, 3e6
    for _ in range(200):
        middle = (low + high) / 2
        if transimpedance(middle, factor, gbw) < 1e6:
            low = middle
        else:
            high = middle
    return ((low + high) / 2 / factor - LADDER_BASE) / LADDER_STEP


def least_gbw(factor, code):
    """Least gain-bandwidth at 16 kHz for which the code stays at or below code."""
    if needed_code(factor, None) >= code:
        return math.inf
    low, high = 1e4, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if needed_code(factor, middle) > code:
            low = middle
        else:
            high = middle
    return high


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gbw", default="", help="bench gain-bandwidth at 16 kHz in MHz, as tt=2.42,slow_cold=1.62,fast_hot=3.49")
    parser.add_argument("--folder", default="build/handcalc/tia_position", help="where the ngspice runs go")
    arguments = parser.parse_args()
    amp_tt.FOLDER = amp_tt.ROOT / arguments.folder

    print("benches/amp_tia.sp with a linear stand-in against the exact solution")
    simulated = amp_tt.run("stand_in.sp", stand_in_deck())
    exact = stand_in_exact()
    for figure, value in exact.items():
        print(f"{figure:18} bench {simulated[figure]:10.4f}  exact {value:10.4f}")
        if figure == "phase_margin_deg":
            off = abs(simulated[figure] - value) > 0.1
        else:
            off = abs(simulated[figure] / value - 1) > 1e-3
        if off:
            amp_tt.fail(f"the bench's {figure} misses the exact solution for the stand-in")

    print("\nR3 from four kit res_xhigh_po units against the bench's R3")
    for corner in CORNERS:
        kit, noisy = kit_resistor(corner)
        print(f"{corner:10} kit {kit / 1e3:7.2f} kOhm, bench {R3 * resistor_factor(corner) / 1e3:7.2f} kOhm, "
              f"body noise in ngspice: {'yes' if noisy else 'none'}")

    print("\nhand estimate at tt")
    roles, values, bench, fingers, model = amp_tt.calculate()
    hand = amp_tt.hand_noise(model, roles, fingers)
    noise_nv = amp_tt.nano(sum(thermal + flicker for thermal, flicker in hand.values()))
    estimate = hand_tt(model, values, roles, noise_nv)
    for figure, value in estimate.items():
        print(f"{figure:18} {value:10.4f}")

    print("\ntrim budget at 16 kHz, hold mode, ladder", f"{LADDER_BASE / 1e6:.4f} to {(LADDER_BASE + LADDER_TOP_CODE * LADDER_STEP) / 1e6:.4f} MOhm")
    top = LADDER_TOP_CODE - SPARE_CODES
    measured = {}
    for item in filter(None, arguments.gbw.split(",")):
        corner, value = item.split("=")
        measured[corner] = float(value) * 1e6
    print(f"{'corner':10} {'factor':>7} {'code, ideal A1':>15} {'least GBW MHz':>14}", "  code with bench GBW" if measured else "")
    for corner in CORNERS:
        factor = resistor_factor(corner)
        least = least_gbw(factor, top)
        line = f"{corner:10} {factor:7.4f} {needed_code(factor, None):15.2f} {least / 1e6:14.3f}"
        if corner in measured:
            line += f"  {needed_code(factor, measured[corner]):8.2f}"
        print(line)


if __name__ == "__main__":
    main()
