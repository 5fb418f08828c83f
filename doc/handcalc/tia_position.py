#!/usr/bin/env python3
"""Checks of benches/amp_tia.sp, the hand estimate of A1 in the TIA at tt, and the trim budget."""

import argparse
import cmath
import csv
import functools
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amp_tt  # noqa: E402

BENCH = amp_tt.ROOT / "benches/amp_tia.sp"
SIZING = amp_tt.ROOT / "build/ambient_tia/sizing.json"
TABLES = amp_tt.ROOT / "gmid/tables"
BOLTZMANN = 1.380649e-23
SIGNAL = 16e3
R4 = 1e6
CF = 2.5e-12
CDIODE = 25e-12
CLOAD = 10e-12

# feedback ladder of the plan (Legar architecture, section Trim range)
LADDER_BASE = 0.700e6
LADDER_STEP = 12.5e3
LADDER_TOP_CODE = 63
SPARE_CODES = 2

# switched-capacitor servo of the plan, for the run-mode code
SERVO_C5 = 35e-15
SERVO_C6 = 46e-12
SERVO_CLOCK = 500e3

# kit library section and temperature of each corner, for the resistor runs
CORNERS = {"tt": ("tt", 27.0), "slow_cold": ("hh", -40.0), "fast_hot": ("ll", 85.0)}

# linear stand-in for tia_amp, of known return ratio
STAND_IN = {"gm": 1e-3, "r": 1e7, "c": 63.66e-12, "rout": 2e3}


@functools.cache
def r3_units():
    if not SIZING.exists():
        amp_tt.fail(f"{SIZING} is missing; run make build first")
    r3 = json.loads(SIZING.read_text())["r3"]
    return r3["units"], r3["length_um"]


@functools.cache
def drawn_r3(corner):
    """R3 as drawn (units in series) at a corner, from the committed passives table.

    The table was swept with the resistor stand-in at the corner's temperature, so it
    carries the sheet corner and tc1 and tc2 together.
    """
    path = TABLES / f"passives_{corner}.csv"
    if not path.exists():
        amp_tt.fail(f"{path} is missing")
    row = next(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))
    units, length = r3_units()
    return units * (float(row["xhigh_ohm_per_um"]) * length + float(row["xhigh_heads_ohm"]))


def resistor_factor(corner):
    """res_xhigh_po at a corner against tt at 27 C."""
    return drawn_r3(corner) / drawn_r3("tt")


def solve(matrix, vector):
    """Two unknowns by Cramer's rule."""
    (a, b), (c, d) = matrix
    det = a * d - b * c
    return ((vector[0] * d - b * vector[1]) / det, (a * vector[1] - c * vector[0]) / det)


def stand_in_network(frequency, r3, injected=None, current=None):
    """Nodes out and inn with the stand-in amplifier, all phasors.

    With injected set, the stand-in's controlled source is driven by it instead of by inn
    (for the return ratio). current is a dict of currents into out and inn.
    """
    s = 2j * math.pi * frequency
    stage = STAND_IN["gm"] / (1 / STAND_IN["r"] + s * STAND_IN["c"])
    feedback = 1 / R4 + s * CF
    ground_in = 1 / r3 + s * CDIODE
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


def stand_in_exact(r3):
    def loop(frequency):
        _, inn = stand_in_network(frequency, r3, injected=1.0)
        return inn

    crossing = unity(loop)
    out, _ = stand_in_network(SIGNAL, r3, current={"inn": -1.0})
    transimpedance = abs(out)
    noise = 0.0
    kt4 = 4 * BOLTZMANN * 300.15
    for conductance, nodes in ((1 / R4, ("inn", "out")), (1 / r3, ("inn",))):
        current = {nodes[0]: 1.0}
        if len(nodes) == 2:
            current[nodes[1]] = -1.0
        out, _ = stand_in_network(SIGNAL, r3, current=current)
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


def resistor_run(corner, standin, units, length):
    """res_xhigh_po_1p41 units in series at a corner, with or without the stand-in, fed by 1 uA.

    Returns the resistance, the noise voltage at 16 kHz and its ratio to that of 4kTR.
    """
    section, celsius = CORNERS[corner]
    chain = "\n".join(f"x{index} n{index} n{index + 1} 0 sky130_fd_pr__res_xhigh_po_1p41 l={length}" for index in range(units))
    name = "standin" if standin else "kit"
    deck = "\n".join([
        f"* {units} res_xhigh_po units of {length} um, {section} at {celsius} C, {name}",
        f".include {amp_tt.STANDIN}" if standin else "",
        f".lib {amp_tt.KIT} {section}",
        f".temp {celsius}",
        "idrive 0 n0 dc 1u ac 1",
        chain,
        f"vsense n{units} 0 0",
        ".control",
        "op",
        "let value = v(n0)/1u",
        'echo "resistance = $&value"',
        "noise v(n0) idrive lin 1 16e3 16e3 1",
        "let value = onoise_spectrum",
        'echo "noise = $&value"',
        ".endc",
        ".end",
        "",
    ])
    values = amp_tt.run(f"res_{units}x{length}_{name}_{corner}.sp", deck)
    thermal = math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * values["resistance"])
    return values["resistance"], values["noise"], values["noise"] / thermal


def unity(function, low=1e2, high=1e9):
    return amp_tt.unity(function, low, high)


def hand_tt(model, values, roles, noise_nv, r3):
    """Loop gain, transimpedance, input noise and loaded gain at tt from the amplifier's hand model."""
    kelvin = 300.15
    amplifier_input = sum(values[f"op.{d.name}.cgg"] for d in roles["pair_inn"]) / 2
    input_capacitance = CDIODE + amplifier_input
    loaded = dict(model)
    loaded["c2"] = model["c2"] + CF * input_capacitance / (CF + input_capacitance)
    c1, c2, cc = loaded["c1"], loaded["c2"], loaded["cc"]
    loaded["p2"] = loaded["gm6"] * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))

    def admittances(frequency):
        s = 2j * math.pi * frequency
        return 1 / R4 + s * CF, 1 / r3 + s * input_capacitance

    def loop(frequency):
        feedback, ground_in = admittances(frequency)
        return amp_tt.gain(loaded, frequency, 3) * feedback / (feedback + ground_in)

    crossing = unity(loop)
    feedback, ground_in = admittances(SIGNAL)
    gain16 = amp_tt.gain(model, SIGNAL, 3)
    transimpedance = abs(1 / (feedback + (feedback + ground_in) / gain16))
    kt4 = 4 * BOLTZMANN * kelvin
    noise = kt4 / r3 + kt4 / R4 + (noise_nv * 1e-9) ** 2 * abs(feedback + ground_in) ** 2
    # At DC inn stays still, so out drives R4 and R3 in series.
    gain_with_load = model["gm1"] / model["g1"] * model["gm6"] / (model["g2"] + 1 / (R4 + r3))
    return {
        "crossover_khz": crossing / 1e3,
        "phase_margin_deg": 180 + math.degrees(cmath.phase(loop(crossing))),
        "z_mohm": transimpedance / 1e6,
        "input_noise_pa": math.sqrt(noise) * 1e12,
        "ideal_z_mohm": abs(1 / feedback) / 1e6,
        "loaded_gain_db": 20 * math.log10(gain_with_load),
    }


def transimpedance(r4, factor, gbw, run=False):
    """|Z| at 16 kHz with A1 as an integrator of gain-bandwidth gbw, in hold mode or in run mode.

    In run mode the ideal servo adds 1/(jw Req C6 R3) to the admittance that the
    transimpedance is the inverse of.
    """
    s = 2j * math.pi * SIGNAL
    r3 = drawn_r3("tt") * factor
    feedback = 1 / r4 + s * CF
    ground_in = 1 / r3 + s * CDIODE
    gain16 = gbw / (1j * SIGNAL) if gbw else math.inf
    admittance = feedback + (feedback + ground_in) / gain16
    if run:
        admittance += 1 / (s * r3 * SERVO_C6 / (SERVO_CLOCK * SERVO_C5))
    return abs(1 / admittance)


def needed_code(factor, gbw, run=False):
    """Ladder code (as a real number) at which |Z| is 1 MOhm."""
    low, high = 0.3e6, 3e6
    for _ in range(200):
        middle = (low + high) / 2
        if transimpedance(middle, factor, gbw, run) < 1e6:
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
    exact = stand_in_exact(simulated["r3_kohm"] * 1e3)
    for figure, value in exact.items():
        print(f"{figure:18} bench {simulated[figure]:10.4f}  exact {value:10.4f}")
        if figure == "phase_margin_deg":
            off = abs(simulated[figure] - value) > 0.1
        else:
            off = abs(simulated[figure] / value - 1) > 1e-3
        if off:
            amp_tt.fail(f"the bench's {figure} misses the exact solution for the stand-in")

    units, length = r3_units()
    print("\none 1.41 x 20 um res_xhigh_po unit: the kit alone and the stand-in")
    print(f"{'corner':10} {'kit kOhm':>9} {'stand-in kOhm':>14} {'kit nV/rtHz':>12} {'stand-in':>9} {'noise/4kTR, kit':>16} {'stand-in':>9}")
    for corner in CORNERS:
        kit, kit_noise, kit_ratio = resistor_run(corner, False, 1, 20)
        standin, standin_noise, standin_ratio = resistor_run(corner, True, 1, 20)
        print(f"{corner:10} {kit / 1e3:9.2f} {standin / 1e3:14.2f} {kit_noise * 1e9:12.2f} {standin_noise * 1e9:9.2f} "
              f"{kit_ratio:16.3f} {standin_ratio:9.3f}")

    print(f"\nR3 as {units} units of {length} um: the kit alone, the stand-in, and the passives tables")
    print(f"{'corner':10} {'kit kOhm':>9} {'stand-in kOhm':>14} {'tables kOhm':>12} {'factor':>7} {'noise/4kTR, kit':>16} {'stand-in':>9}")
    for corner in CORNERS:
        kit, _, kit_ratio = resistor_run(corner, False, units, length)
        standin, _, standin_ratio = resistor_run(corner, True, units, length)
        print(f"{corner:10} {kit / 1e3:9.2f} {standin / 1e3:14.2f} {drawn_r3(corner) / 1e3:12.2f} {resistor_factor(corner):7.4f} "
              f"{kit_ratio:16.3f} {standin_ratio:9.3f}")

    print("\nhand estimate at tt")
    roles, values, bench, fingers, model = amp_tt.calculate()
    hand = amp_tt.hand_noise(model, roles, fingers)
    noise_nv = amp_tt.nano(sum(thermal + flicker for thermal, flicker in hand.values()))
    estimate = hand_tt(model, values, roles, noise_nv, drawn_r3("tt"))
    for figure, value in estimate.items():
        print(f"{figure:18} {value:10.4f}")

    print("\ntrim budget at 16 kHz, R3 and R4 scaled by the factor above, ladder", f"{LADDER_BASE / 1e6:.4f} to {(LADDER_BASE + LADDER_TOP_CODE * LADDER_STEP) / 1e6:.4f} MOhm")
    top = LADDER_TOP_CODE - SPARE_CODES
    measured = {}
    for item in filter(None, arguments.gbw.split(",")):
        corner, value = item.split("=")
        measured[corner] = float(value) * 1e6
    print(f"{'corner':10} {'factor':>7} {'code, ideal A1':>15} {'least GBW MHz':>14}",
          "  code with bench GBW, hold and run mode" if measured else "")
    for corner in CORNERS:
        factor = resistor_factor(corner)
        least = least_gbw(factor, top)
        line = f"{corner:10} {factor:7.4f} {needed_code(factor, None):15.2f} {least / 1e6:14.3f}"
        if corner in measured:
            line += f"  {needed_code(factor, measured[corner]):8.2f} {needed_code(factor, measured[corner], run=True):8.2f}"
        print(line)


if __name__ == "__main__":
    main()
