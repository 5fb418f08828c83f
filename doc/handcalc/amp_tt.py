#!/usr/bin/env python3
"""Hand calculation of tia_amp at tt, and its input noise split by device in ngspice."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
NETLIST = ROOT / "build/spice/tia_amp.spice"
PARAMS = ROOT / "build/spice/params.spice"
R3_CELL = ROOT / "build/spice/r3.spice"
STANDIN = ROOT / "models/res_xhigh_po.spice"
BENCH = ROOT / "benches/tia_amp.sp"
FOLDER = ROOT / "build/handcalc/amp_tt"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
KT = 1.380649e-23 * 300.15
SIGNAL = 16e3
LOAD = 10e-12
OP_PARAMS = ["id", "gm", "gds", "vgs", "vds", "vbs", "vdsat", "cgg", "cgso", "cgdo", "cgbo", "capbd", "cdg"]

# ngspice keeps the first definition of a subcircuit, so the resistor stand-in goes
# ahead of the kit's library, as in the decks that legar bench writes.
HEADER = """.include {standin}
.lib {kit} tt
.temp 27
.param vdd=1.8
.include {params}
.include {r3}
.include {netlist}
"""


class Instance:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params

    @property
    def is_mos(self):
        return self.model in (NFET, PFET)

    def op_name(self, param):
        return f"@m.xdut.{self.name}.m{self.model}[{param}]"

    def noise_name(self):
        return f"onoise.m.xdut.{self.name}.m{self.model}"


def fail(message):
    sys.exit(f"amp_tt: {message}")


def read_netlist(path, cell="tia_amp"):
    if not path.exists():
        fail(f"{path} is missing; run make build first")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    instances = []
    inside = False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0].lower().startswith("x"):
            positional = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            instances.append(Instance(positional[0], positional[1:-1], positional[-1], params))
    if not instances:
        fail(f"no {cell} subcircuit in {path}")
    return instances


def find_roles(instances):
    """Group the devices by what they do, from their connections alone."""
    mos = [instance for instance in instances if instance.is_mos]

    def pick(test):
        return [instance for instance in mos if test(*instance.nodes, instance.model)]

    def one_net(devices, index, what):
        nets = {device.nodes[index] for device in devices}
        if len(nets) != 1:
            fail(f"{what} is not one net: {sorted(nets)}")
        return nets.pop()

    roles = {}
    roles["pair_inn"] = pick(lambda d, g, s, b, m: m == PFET and g == "inn")
    roles["pair_inp"] = pick(lambda d, g, s, b, m: m == PFET and g == "inp")
    if not roles["pair_inn"] or not roles["pair_inp"]:
        fail("no input pair found on inn and inp")
    tail = one_net(roles["pair_inn"] + roles["pair_inp"], 2, "the pair's source")
    first = one_net(roles["pair_inn"], 0, "the inn side's drain")
    second = one_net(roles["pair_inp"], 0, "the inp side's drain")
    roles["mirror_in"] = pick(lambda d, g, s, b, m: m == NFET and d == first and g == first)
    roles["mirror_out"] = pick(lambda d, g, s, b, m: m == NFET and d == second and g == first)
    roles["output"] = pick(lambda d, g, s, b, m: m == PFET and d == "out" and g == second)
    roles["sink"] = pick(lambda d, g, s, b, m: m == NFET and d == "out" and g == "ibias")
    roles["tail"] = pick(lambda d, g, s, b, m: m == PFET and d == tail and g != tail)
    roles["bias"] = pick(lambda d, g, s, b, m: m == NFET and d == "ibias" and g == "ibias")
    roles["turn"] = pick(lambda d, g, s, b, m: m == NFET and g == "ibias" and d not in ("ibias", "out"))
    if roles["turn"]:
        turn_drain = one_net(roles["turn"], 0, "the turn's drain")
        roles["bias_p"] = pick(lambda d, g, s, b, m: m == PFET and d == turn_drain and g == turn_drain)
    roles["dummy"] = pick(lambda d, g, s, b, m: g == s)
    for role, devices in roles.items():
        if not devices and role != "dummy":
            fail(f"no device found for {role}")
    placed = {device.name for devices in roles.values() for device in devices}
    left = [device.name for device in mos if device.name not in placed]
    if left:
        fail(f"devices with no role: {left}")

    resistors = [i for i in instances if "res_xhigh_po" in i.model]
    capacitors = [i for i in instances if "cap_mim" in i.model]
    if len(resistors) != 1 or len(capacitors) != 1:
        fail("expected one Rz and one Cc")
    return roles, resistors[0], capacitors[0], {"tail": tail, "first": first, "second": second}


def bench_body():
    """The circuit part of benches/tia_amp.sp, so the hand calculation sees the bench's conditions."""
    lines = BENCH.read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower().startswith(".control"):
            break
        body.append(line)
    return "\n".join(body)


def run(deck_name, text):
    FOLDER.mkdir(parents=True, exist_ok=True)
    deck = FOLDER / deck_name
    deck.write_text(text)
    # This ngspice is built with OpenMP and runs two threads whatever OMP_NUM_THREADS
    # says, so one thread is set in the .spiceinit that it reads from its folder.
    (FOLDER / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True)
    log = FOLDER / (deck.stem + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error|[Ee]rror:", result.stdout + result.stderr, re.M):
        fail(f"ngspice failed on {deck}; see {log}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def header():
    for path in (STANDIN, R3_CELL):
        if not path.exists():
            fail(f"{path} is missing; run make build first")
    return HEADER.format(standin=STANDIN, kit=KIT, params=PARAMS, r3=R3_CELL, netlist=NETLIST)


def circuit_deck(instances, rz, cc, nets):
    """Operating point, bench figures and the noise of every device at 16 kHz."""
    control = ["op"]
    for instance in instances:
        if instance.is_mos:
            for param in OP_PARAMS:
                control.append(f"let value = {instance.op_name(param)}")
                control.append(f'echo "op.{instance.name}.{param} = $&value"')
    control += [
        "let value = 0.01/abs(i(vrz_copy))",
        'echo "rz_ohm = $&value"',
        "ac lin 1 16e3 16e3",
        "let value = abs(i(vcc_copy))/(2*pi*16e3)",
        'echo "cc_farad = $&value"',
        "noise v(out) vac lin 1 16e3 16e3 1",
        "print all",
    ]
    rz_nodes = rz.nodes
    rz_high = rz_nodes[0] if rz_nodes[0] == nets["second"] else rz_nodes[1]
    rz_length = rz.params.get("l", "1")
    cc_size = " ".join(f"{key}={value}" for key, value in cc.params.items())
    return "\n".join([
        "* tia_amp at tt for the hand calculation",
        header(),
        bench_body(),
        "",
        "* Rz alone at the DC level of its node, with 10 mV across",
        f"erz_copy rz_a 0 xdut.{rz_high} 0 1",
        f"brz_copy rz_b 0 v = v(xdut.{rz_high}) - 0.01",
        f"xrz_copy rz_a rz_c 0 {rz.model} l={rz_length}",
        "vrz_copy rz_c rz_b 0",
        "",
        "* Cc alone",
        "vcc_copy cc_a 0 dc 0 ac 1",
        f"xcc_copy cc_a 0 {cc.model} {cc_size}",
        "",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def bench_deck():
    text = BENCH.read_text().splitlines()
    return "\n".join(["* benches/tia_amp.sp on the schematic at tt", header(), *text[1:], ""])


def finger_deck(roles, op):
    """One finger of each device at the bias it has in the amplifier, with its drain noise."""
    lines = ["* one finger of each device at its bias in tia_amp, tt", header()]
    control = ["op"]
    for role in ("pair_inn", "pair_inp", "mirror_in", "mirror_out", "output", "sink", "tail"):
        device = roles[role][0]
        sign = -1 if device.model == PFET else 1
        vgs = op[f"op.{device.name}.vgs"] * sign
        vds = op[f"op.{device.name}.vds"] * sign
        vbs = op[f"op.{device.name}.vbs"] * sign
        size = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines += [
            f"vg_{role} g_{role} 0 dc {vgs:.6f} ac 1",
            f"vd_{role} d_{role} 0 {vds:.6f}",
            f"vb_{role} b_{role} 0 {vbs:.6f}",
            f"vs_{role} d_{role} dx_{role} 0",
            f"x{role} dx_{role} g_{role} 0 b_{role} {device.model} {size}",
            f"f_{role} 0 sum_{role} vs_{role} 1",
            f"r_{role} sum_{role} 0 1 noisy=0",
        ]
        control += [
            f"noise v(sum_{role}) vg_{role} lin 1 16e3 16e3 1",
            f"let total = onoise_spectrum^2",
            f"let flicker = onoise.m.x{role}.m{device.model}.1overf^2",
            f'echo "finger.{role}.total = $&total"',
            f'echo "finger.{role}.flicker = $&flicker"',
        ]
        control += [f"let value = @m.x{role}.m{device.model}[gm]", f'echo "finger.{role}.gm = $&value"']
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def summed(op, devices, param):
    return sum(op[f"op.{device.name}.{param}"] for device in devices)


def amplifier_model(op, roles, rz, cc):
    """Small-signal values of the two stages, whole devices with all their fingers."""
    model = {}
    model["gm1"] = summed(op, roles["pair_inp"], "gm")
    model["gm1n"] = summed(op, roles["pair_inn"], "gm")
    model["gm3"] = summed(op, roles["mirror_in"], "gm")
    model["gm6"] = summed(op, roles["output"], "gm")
    model["g1"] = summed(op, roles["pair_inp"], "gds") + summed(op, roles["mirror_out"], "gds")
    model["g2"] = summed(op, roles["output"], "gds") + summed(op, roles["sink"], "gds")
    model["cc"] = cc
    model["rz"] = rz

    def gate(devices):
        return sum(op[f"op.{d.name}.cgg"] + op[f"op.{d.name}.cgso"] + op[f"op.{d.name}.cgdo"] + op[f"op.{d.name}.cgbo"] for d in devices)

    def drain(devices):
        return sum(op[f"op.{d.name}.capbd"] + op[f"op.{d.name}.cgdo"] for d in devices)

    model["c1"] = gate(roles["output"]) + drain(roles["pair_inp"]) + drain(roles["mirror_out"])
    model["c2"] = LOAD + drain(roles["output"]) + drain(roles["sink"])
    # The diode's own drain charge follows its gate, so its cdg (negative) comes off the node.
    model["cm"] = (gate(roles["mirror_in"]) + summed(op, roles["mirror_in"], "cdg") + gate(roles["mirror_out"])
                   + drain(roles["mirror_in"]) + drain(roles["pair_inn"]))
    model["zp"] = model["gm1"] / (2 * math.pi * abs(summed(op, roles["pair_inp"], "cdg")))
    model["zm"] = summed(op, roles["mirror_out"], "gm") / (2 * math.pi * abs(summed(op, roles["mirror_out"], "cdg")))
    model["a0"] = model["gm1"] / model["g1"] * model["gm6"] / model["g2"]
    model["p1"] = model["g1"] * model["g2"] / (2 * math.pi * model["gm6"] * cc)
    c1, c2 = model["c1"], model["c2"]
    model["p2"] = model["gm6"] * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))
    model["z"] = 1 / (2 * math.pi * cc * (rz - 1 / model["gm6"]))
    model["p3"] = 1 / (2 * math.pi * rz * c1)
    model["pm"] = model["gm3"] / (2 * math.pi * model["cm"])
    return model


def gain(model, frequency, level):
    """Open-loop gain; level 1 has one pole, 2 adds p2 and the zero, 3 adds the mirror, Cdg and p3."""
    s = 1j * frequency
    value = model["a0"] / (1 + s / model["p1"])
    if level >= 2:
        value *= (1 + s / model["z"]) / (1 + s / model["p2"])
    if level >= 3:
        # Half the signal passes the mirror, and both paths lag by the drain transcapacitance.
        pair = 1 - s / model["zp"]
        mirrored = pair * (1 - s / model["zm"]) / (1 + s / model["pm"])
        value *= (pair + mirrored) / 2 / (1 + s / model["p3"])
    return value


def unity(function, low=1e3, high=1e9):
    """The frequency where |function| falls through 1, by bisection on a log scale."""
    if abs(function(low)) < 1 or abs(function(high)) > 1:
        fail("no unity crossing between 1 kHz and 1 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def estimates(model, level):
    if level == 1:
        ugbw = model["gm1"] / (2 * math.pi * model["cc"])
        return {"gain_db": 20 * math.log10(model["a0"]), "ugbw_mhz": ugbw / 1e6, "phase_margin_deg": 90.0,
                "gbw_16k_mhz": ugbw / 1e6}
    crossing = unity(lambda f: gain(model, f, level))
    phase = math.degrees(cmath.phase(gain(model, crossing, level)))
    return {
        "gain_db": 20 * math.log10(model["a0"]),
        "ugbw_mhz": crossing / 1e6,
        "phase_margin_deg": 180 + phase,
        "gbw_16k_mhz": abs(gain(model, SIGNAL, level)) * SIGNAL / 1e6,
    }


def noise_split(values, roles):
    """Input-referred noise power of each role at 16 kHz, thermal and flicker apart."""
    to_input = (values["inoise_spectrum"] / values["onoise_spectrum"]) ** 2
    split = {}
    for role, devices in roles.items():
        thermal = flicker = 0.0
        for device in devices:
            total = values[device.noise_name()] ** 2
            one_over_f = values[device.noise_name() + ".1overf"] ** 2
            thermal += (total - one_over_f) * to_input
            flicker += one_over_f * to_input
        split[role] = (thermal, flicker)
    resistors = [name for name in values if re.match(r"onoise_r\.xdut\..*\.(rheads|rbody)$", name)]
    split["rz"] = (sum(values[name] ** 2 for name in resistors) * to_input, 0.0)
    known = sum(thermal + flicker for thermal, flicker in split.values())
    split["other"] = (values["inoise_spectrum"] ** 2 - known, 0.0)
    return split


def hand_noise(model, roles, fingers):
    """Gate-referred densities of one finger, scaled to the device and carried to the input."""
    hand = {}
    for role in ("pair_inn", "pair_inp", "mirror_in", "mirror_out"):
        count = len(roles[role])
        total = fingers[f"finger.{role}.total"] * count
        flicker = fingers[f"finger.{role}.flicker"] * count
        hand[role] = ((total - flicker) / model["gm1"] ** 2, flicker / model["gm1"] ** 2)
    # The second stage is divided by the gain of the whole amplifier, because Cc holds out near n2.
    carried = (model["gm6"] * abs(gain(model, SIGNAL, 3))) ** 2
    total = sum(fingers[f"finger.{role}.total"] * len(roles[role]) for role in ("output", "sink"))
    flicker = sum(fingers[f"finger.{role}.flicker"] * len(roles[role]) for role in ("output", "sink"))
    hand["second_stage"] = ((total - flicker) / carried, flicker / carried)
    return hand


def nano(power):
    return math.sqrt(max(power, 0.0)) * 1e9


def calculate():
    instances = read_netlist(NETLIST)
    roles, rz, cc, nets = find_roles(instances)
    values = run("amp.sp", circuit_deck(instances, rz, cc, nets))
    bench = run("bench.sp", bench_deck())
    fingers = run("fingers.sp", finger_deck(roles, values))
    model = amplifier_model(values, roles, values["rz_ohm"], values["cc_farad"])
    return roles, values, bench, fingers, model


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/handcalc/amp_tt", help="where the ngspice runs go")
    global FOLDER
    FOLDER = ROOT / parser.parse_args().folder

    roles, values, bench, fingers, model = calculate()
    print(f"netlist {NETLIST.relative_to(ROOT)}: " + ", ".join(f"{role} {len(devices)}" for role, devices in roles.items()))

    print("\noperating point, whole devices")
    print(f"{'role':12} {'n':>3} {'ID uA':>8} {'gm uS':>8} {'gds nS':>8} {'VGS V':>7} {'VDS V':>7} {'VDSAT mV':>9} {'Cgg fF':>8}")
    for role, devices in roles.items():
        if role == "dummy" or not devices:
            continue
        first = devices[0].name
        cgg = sum(values[f"op.{d.name}.cgg"] + values[f"op.{d.name}.cgso"] + values[f"op.{d.name}.cgdo"] + values[f"op.{d.name}.cgbo"] for d in devices)
        print(f"{role:12} {len(devices):3d} {summed(values, devices, 'id') * 1e6:8.3f} {summed(values, devices, 'gm') * 1e6:8.2f} "
              f"{summed(values, devices, 'gds') * 1e9:8.1f} {values[f'op.{first}.vgs']:7.3f} {values[f'op.{first}.vds']:7.3f} "
              f"{values[f'op.{first}.vdsat'] * 1e3:9.1f} {cgg * 1e15:8.1f}")
    print(f"Cc {model['cc'] * 1e12:.3f} pF, Rz {model['rz'] / 1e3:.2f} kOhm, 1/gm6 {1 / model['gm6'] / 1e3:.2f} kOhm")
    print(f"C1 {model['c1'] * 1e15:.1f} fF, C2 {model['c2'] * 1e12:.3f} pF, mirror node {model['cm'] * 1e15:.1f} fF")

    print("\nsingularities")
    print(f"{'dominant pole':16} {model['p1']:10.1f} Hz")
    for key, name in (("z", "nulling zero"), ("p2", "output pole"), ("pm", "mirror pole"),
                      ("zp", "pair Cdg zero"), ("zm", "mirror Cdg zero"), ("p3", "pole of Rz")):
        print(f"{name:16} {model[key] / 1e6:10.3f} MHz")
    print(f"first stage {model['gm1'] / model['g1']:.1f}, second stage {model['gm6'] / model['g2']:.1f}")

    print("\nopen-loop figures: hand estimates and the bench on the schematic")
    levels = {level: estimates(model, level) for level in (1, 2, 3)}
    print(f"{'figure':18} {'one pole':>10} {'p2, zero':>10} {'mirror, Cdg':>11} {'bench':>10}")
    for figure in ("gain_db", "ugbw_mhz", "phase_margin_deg", "gbw_16k_mhz"):
        print(f"{figure:18} {levels[1][figure]:10.3f} {levels[2][figure]:10.3f} {levels[3][figure]:11.3f} {bench[figure]:10.3f}")

    split = noise_split(values, roles)
    hand = hand_noise(model, roles, fingers)
    print("\ninput noise at 16 kHz by device, nV/rtHz (circuit noise run on the schematic)")
    print(f"{'role':14} {'thermal':>8} {'flicker':>8} {'share':>7} {'hand th':>8} {'hand fl':>8}")
    total = values["inoise_spectrum"] ** 2
    for role, (thermal, flicker) in sorted(split.items(), key=lambda item: -sum(item[1])):
        if role == "dummy" and thermal + flicker == 0:
            continue
        hand_thermal, hand_flicker = hand.get(role, (None, None))
        hand_text = f"{nano(hand_thermal):8.2f} {nano(hand_flicker):8.2f}" if hand_thermal is not None else ""
        print(f"{role:14} {nano(thermal):8.2f} {nano(flicker):8.2f} {100 * (thermal + flicker) / total:6.1f}% {hand_text}")
    second = [split["output"], split["sink"]]
    print(f"{'second_stage':14} {nano(sum(t for t, _ in second)):8.2f} {nano(sum(f for _, f in second)):8.2f} {'':7} "
          f"{nano(hand['second_stage'][0]):8.2f} {nano(hand['second_stage'][1]):8.2f}")
    sim_thermal = sum(thermal for thermal, _ in split.values())
    sim_flicker = sum(flicker for _, flicker in split.values())
    hand_thermal = sum(thermal for thermal, _ in hand.values())
    hand_flicker = sum(flicker for _, flicker in hand.values())
    print(f"{'all':14} {nano(sim_thermal):8.2f} {nano(sim_flicker):8.2f} {'':7} {nano(hand_thermal):8.2f} {nano(hand_flicker):8.2f}")
    print(f"total: simulated {nano(total):.2f}, hand {nano(hand_thermal + hand_flicker):.2f}, bench on the schematic {bench['noise_nv']:.2f} nV/rtHz")
    for role in ("pair_inp", "mirror_in"):
        gm = fingers[f"finger.{role}.gm"]
        thermal = fingers[f"finger.{role}.total"] - fingers[f"finger.{role}.flicker"]
        print(f"{role}: gamma = {thermal / (4 * KT * gm):.2f} per finger")


if __name__ == "__main__":
    main()
