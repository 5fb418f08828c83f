#!/usr/bin/env python3
"""Checks of benches/servo_amp.sp against a linear stand-in, hand estimates and single-finger runs."""

import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amp_tt  # noqa: E402

ROOT = amp_tt.ROOT
NETLIST = ROOT / "build/spice/servo_amp.spice"
PARAMS = ROOT / "build/spice/params.spice"
R3_CELL = ROOT / "build/spice/r3.spice"
STANDIN = ROOT / "models/res_xhigh_po.spice"
BENCH = ROOT / "benches/servo_amp.sp"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
BOLTZMANN = 1.380649e-23

# process, resistor and capacitor set, temperature and supply of each corner
CORNERS = {
    "tt": ("tt", "nom", 27, 1.8),
    "slow_cold": ("ss", "high", -40, 1.62),
    "fast_hot": ("ff", "low", 85, 1.98),
}

# the integrator's parts in the bench
C6 = 46e-12
CINN = 0.1e-12
CV9 = 2.2e-12
RDRIVE = 1e12
OVERDRIVE = 0.3
CEILING_DROP = 0.15
SINK_LOW = 0.14

# linear stand-in for servo_amp: 1 mS into 10 MOhm and 63.66 pF, behind 2 kOhm, with
# 100 kOhm of noisy resistance in series with inp and 180 kOhm from vdd to vss
STAND_IN = {"gm": 1e-3, "r": 1e7, "c": 63.66e-12, "rout": 2e3, "rnoise": 1e5, "rsupply": 180e3}


def fail(message):
    sys.exit(f"servo_amp_checks: {message}")


def header(corner, netlist=NETLIST):
    process, passives, celsius, vdd = CORNERS[corner]
    rescap = "typical" if passives == "nom" else passives
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{passives}.spice",
        f"continuous/parameters_cap_{passives}.spice",
        *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    for path in (STANDIN, R3_CELL):
        if not path.exists():
            fail(f"{path} is missing; run make build first")
    # ngspice keeps the first definition of a subcircuit, so the stand-in comes first.
    lines = [f".include {STANDIN}"]
    lines += [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                                                            ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {COMBINED / name}" for name in files]
    lines += [f".temp {celsius}", f".param vdd={vdd}", f".include {PARAMS}", f".include {R3_CELL}"]
    if netlist is not None:
        lines.append(f".include {netlist}")
    return "\n".join(lines)


def bench_lines(body_only):
    lines = BENCH.read_text().splitlines()[1:]
    if not body_only:
        return lines
    end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    return lines[:end]


def figure(values, name, where):
    if name not in values:
        fail(f"{where} printed no {name}")
    return values[name]


def size(devices):
    """Sum of W/L over the fingers, which sets a mirror ratio."""
    return sum(float(d.params["w"]) / float(d.params["l"]) for d in devices)


def ibias_nominal():
    match = re.search(r"ibias_nom\s*=\s*([0-9.]+(?:e[+-]?[0-9]+)?)([a-z]*)\s*$", PARAMS.read_text(), re.I | re.M)
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    if not match or match.group(2).lower() not in scale:
        fail(f"no ibias_nom that can be read in {PARAMS}")
    return float(match.group(1)) * scale[match.group(2).lower()]


# linear stand-in

def stand_in_deck():
    part = STAND_IN
    return "\n".join([
        "* benches/servo_amp.sp with a linear stand-in for servo_amp",
        header("tt", netlist=None),
        ".subckt servo_amp inp inn out ibias vdd vss",
        f"rnoise inp quiet {part['rnoise']}",
        f"gstage 0 x quiet inn {part['gm']}",
        f"rstage x 0 {part['r']} noisy=0",
        f"cstage x 0 {part['c']}",
        "estage source 0 x 0 1",
        f"rout source out {part['rout']} noisy=0",
        "rbias ibias vss 1k noisy=0",
        f"rsupply vdd vss {part['rsupply']} noisy=0",
        ".ends servo_amp",
        *bench_lines(body_only=False),
        "",
    ])


def stand_in_exact(r3):
    """The stand-in's figures in closed form, at tt with R3 = r3."""
    part = STAND_IN
    stage_dc = part["gm"] * part["r"]

    def stage(frequency):
        return part["gm"] / (1 / part["r"] + 2j * math.pi * frequency * part["c"])

    def loop(frequency):
        # The source is driven by 1 V behind rout, and the loop returns stage*(0 - inn).
        s = 2j * math.pi * frequency
        out_node = 1 / part["rout"] + s * CV9 + 1 / r3 + s * C6
        inn_node = s * C6 + s * CINN + 1 / RDRIVE
        det = out_node * inn_node - (s * C6) ** 2
        inn = (s * C6) * (1 / part["rout"]) / det
        return stage(frequency) * inn

    crossing = amp_tt.unity(loop, 1e2, 1e9)
    vdd = CORNERS["tt"][3]
    drive = stage_dc * OVERDRIVE
    return {
        "gain_db": 20 * math.log10(stage_dc * r3 / (r3 + part["rout"])),
        "ugbw_mhz": crossing / 1e6,
        "phase_margin_deg": 180 + math.degrees(cmath.phase(loop(crossing))),
        "noise_nv": math.sqrt(4 * BOLTZMANN * 300.15 * part["rnoise"]) * 1e9,
        "supply_ua": (ibias_nominal() + vdd / part["rsupply"]) * 1e6,
        "source_ua": (drive - (vdd - CEILING_DROP)) / part["rout"] * 1e6,
    }


# the amplifier at tt

def operating_deck(instances, roles, nets, rz, cc):
    """The bench's circuit with the devices of the amplifier at rest read out, and Rz and Cc alone."""
    control = ["op"]
    for device in instances:
        if device.is_mos:
            for param in amp_tt.OP_PARAMS:
                control.append(f"let value = @m.xopen_rest.xdut.{device.name}.m{device.model}[{param}]")
                control.append(f'echo "op.{device.name}.{param} = $&value"')
    control += [
        "let value = v(vrefi)", 'echo "vrefi = $&value"',
        "let value = v(open_rest_out)", 'echo "v9_rest = $&value"',
        "let value = v(r3_ratio)*1e6", 'echo "r3 = $&value"',
        "let value = 0.01/abs(i(vrz_copy))", 'echo "rz_ohm = $&value"',
        "ac lin 1 16e3 16e3",
        "let value = abs(i(vcc_copy))/(2*pi*16e3)", 'echo "cc_farad = $&value"',
    ]
    rz_high = rz.nodes[0] if rz.nodes[0] == nets["second"] else rz.nodes[1]
    cc_size = " ".join(f"{key}={value}" for key, value in cc.params.items())
    return "\n".join([
        "* servo_amp at rest at tt for the hand calculation",
        header("tt"),
        *bench_lines(body_only=True),
        f"erz_copy rz_a 0 xopen_rest.xdut.{rz_high} 0 1",
        f"brz_copy rz_b 0 v = v(xopen_rest.xdut.{rz_high}) - 0.01",
        f"xrz_copy rz_a rz_c 0 {rz.model} l={rz.params.get('l', '1')}",
        "vrz_copy rz_c rz_b 0",
        "vcc_copy cc_a 0 dc 0 ac 1",
        f"xcc_copy cc_a 0 {cc.model} {cc_size}",
        ".control", *control, ".endc", ".end", "",
    ])


def nodal_gain(model, frequency):
    """Both stages solved node by node (n2, the node between Rz and Cc, out), with the mirror and Cdg terms.

    With R3 on out the second stage has a gain of only about 2, so the pole-splitting
    approximations of the tia_amp model do not hold here.
    """
    s = 2j * math.pi * frequency
    g1, c1, g2, c2 = model["g1"], model["c1"], model["g2"], model["c2"]
    gz, ycc, gm6 = 1 / model["rz"], s * model["cc"], model["gm6"]
    # n2: (g1 + sC1 + gz) v1 - gz vc = -gm1 vd
    # nc: -gz v1 + (gz + sCc) vc - sCc v2 = 0
    # out: gm6 v1 - sCc vc + (g2 + sC2 + sCc) v2 = 0
    matrix = [[g1 + s * c1 + gz, -gz, 0], [-gz, gz + ycc, -ycc], [gm6, -ycc, g2 + s * c2 + ycc]]
    vector = [-model["gm1"], 0, 0]
    out = solve3(matrix, vector)[2]
    hertz = 1j * frequency
    pair = 1 - hertz / model["zp"]
    mirrored = pair * (1 - hertz / model["zm"]) / (1 + hertz / model["pm"])
    return out * (pair + mirrored) / 2


def solve3(matrix, vector):
    """Three unknowns by Cramer's rule."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(matrix)
    result = []
    for column in range(3):
        replaced = [row[:column] + [vector[index]] + row[column + 1:] for index, row in enumerate(matrix)]
        result.append(det(replaced) / whole)
    return result


def hand_tt(roles, values, fingers):
    """Gain, loop, noise and supply of A2 at rest in the integrator, from the hand formulas."""
    amp_tt.LOAD = CV9
    model = amp_tt.amplifier_model(values, roles, values["rz_ohm"], values["cc_farad"])
    r3 = values["r3"]
    amplifier_input = sum(values[f"op.{d.name}.cgg"] for d in roles["pair_inn"]) / 2
    inn_total = CINN + amplifier_input
    # C6 in series with the rest of inn also loads v9.
    model["c2"] += C6 * inn_total / (C6 + inn_total)
    model["g2"] += 1 / r3
    model["a0"] = model["gm1"] / model["g1"] * model["gm6"] / model["g2"]
    model["p1"] = model["g1"] * model["g2"] / (2 * math.pi * model["gm6"] * model["cc"])
    c1, c2, cc = model["c1"], model["c2"], model["cc"]
    model["p2"] = model["gm6"] * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))
    beta = C6 / (C6 + inn_total)

    loops = {}
    for level in (1, 2, 3, 4):
        def loop(frequency):
            if level == 4:
                return beta * nodal_gain(model, frequency)
            return beta * amp_tt.gain(model, frequency, level)
        crossing = amp_tt.unity(loop)
        loops[level] = (crossing / 1e6, 180 + math.degrees(cmath.phase(loop(crossing))))

    noise = amp_tt.hand_noise(model, roles, fingers)

    bias = ibias_nominal()
    turn = size(roles["turn"]) / size(roles["bias"])
    tail = size(roles["tail"]) / size(roles["bias_p"])
    sink = size(roles["sink"]) / size(roles["bias"])
    r3_current = (values["vrefi"] - values["v9_rest"]) / r3
    supply = bias * (1 + turn + turn * tail + sink) - r3_current
    return model, beta, inn_total, loops, noise, supply, (turn, tail, sink, r3_current)


# source and sink by single fingers

def finger_currents(corner, roles, nets):
    """The bench's op at a corner, then single fingers of the output device and the sink at those biases."""
    output, sink = roles["output"][0], roles["sink"][0]
    vdd = CORNERS[corner][3]
    control = ["op",
               f"let value = v(xsource.xdut.{nets['second']})", 'echo "n2_source = $&value"',
               "let value = v(xsource.ibias)", 'echo "ibias_source = $&value"',
               "let value = v(xsink_low.ibias)", 'echo "ibias_sink = $&value"']
    for point in ("rest", "full"):
        control += [f"let value = v(xopen_{point}.xdut.{nets['tail']}) - v(xopen_{point}.xdut.{nets['second']})",
                    f'echo "pair_vds_{point} = $&value"',
                    f"let value = v(open_{point}_inn) - v(open_{point}_inp)", f'echo "input_error_{point} = $&value"']
    first = amp_tt.run(f"bias_{corner}.sp", "\n".join([
        f"* benches/servo_amp.sp biases at {corner}", header(corner), *bench_lines(body_only=True),
        ".control", *control, ".endc", ".end", ""]))

    output_size = " ".join(f"{k}={v}" for k, v in output.params.items())
    sink_size = " ".join(f"{k}={v}" for k, v in sink.params.items())
    top = vdd / 2
    lines = [
        f"* one finger of the output device and of the sink at {corner}", header(corner, netlist=None),
        f"vsupply s 0 {vdd}",
        f"vgate_out g_out 0 {figure(first, 'n2_source', 'the bias run')}",
        f"vdrain_out d_out 0 {vdd - CEILING_DROP}",
        f"xout d_out g_out s s {output.model} {output_size}",
        f"vgate_ceiling g_ceiling 0 {figure(first, 'ibias_source', 'the bias run')}",
        f"vdrain_ceiling d_ceiling 0 {vdd - CEILING_DROP}",
        f"xceiling d_ceiling g_ceiling 0 0 {sink.model} {sink_size}",
        f"vgate_sink g_sink 0 {figure(first, 'ibias_sink', 'the bias run')}",
        f"vdrain_sink d_sink 0 {SINK_LOW}",
        f"xsink d_sink g_sink 0 0 {sink.model} {sink_size}",
        ".control",
        "op",
        "let value = i(vdrain_out)", 'echo "output_finger = $&value"',
        "let value = -i(vdrain_ceiling)", 'echo "ceiling_sink_finger = $&value"',
        f"let value = @m.xsink.m{sink.model}[vdsat]", 'echo "sink_vdsat = $&value"',
        f"dc vdrain_sink 0.02 {top:.4f} 0.002",
        "let current = i(vdrain_sink)",
        "let drain = v(d_sink)",
        "print drain current > sweep.txt",
        ".endc", ".end", "",
    ]
    values = amp_tt.run(f"fingers_{corner}.sp", "\n".join(lines))
    sweep = []
    for line in (amp_tt.FOLDER / "sweep.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].isdigit():
            sweep.append((float(words[2]), float(words[3])))
    if len(sweep) < 100:
        fail(f"the sink sweep at {corner} is short")
    return first, values, sweep


def current_at(sweep, drain):
    for (v0, i0), (v1, i1) in zip(sweep, sweep[1:]):
        if v0 <= drain <= v1:
            return i0 + (i1 - i0) * (drain - v0) / (v1 - v0)
    fail(f"{drain} V is outside the sweep")


def shortfall(sweep, drain, vdd):
    """Per cent by which the current at drain lies below the line through vdd/2 - 0.3 V and vdd/2."""
    top, below = vdd / 2, vdd / 2 - 0.3
    slope = (current_at(sweep, top) - current_at(sweep, below)) / 0.3
    line = current_at(sweep, top) - slope * (top - drain)
    return 100 * (1 - current_at(sweep, drain) / line)


def bench_run(corner, name):
    return amp_tt.run(f"{name}.sp", "\n".join([f"* benches/servo_amp.sp at {corner}", header(corner),
                                               *bench_lines(body_only=False), ""]))


def compare(rows):
    print(f"{'figure':34} {'hand':>11} {'bench':>11} {'ratio':>8}")
    for name, hand, bench, kind in rows:
        if kind == "deg":
            print(f"{name:34} {hand:11.3f} {bench:11.3f} {hand - bench:+8.2f}")
        elif kind == "db":
            # gains are compared in V/V, since a ratio of decibels hides a factor of 2
            print(f"{name:34} {hand:11.4g} {bench:11.4g} {10 ** ((hand - bench) / 20):8.3f}")
        else:
            print(f"{name:34} {hand:11.4g} {bench:11.4g} {hand / bench:8.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/handcalc/servo_amp", help="where the ngspice runs go")
    args = parser.parse_args()
    amp_tt.FOLDER = ROOT / args.folder

    print("stand-in at tt: the bench against the same network in closed form")
    stand_in = amp_tt.run("stand_in.sp", stand_in_deck())
    exact = stand_in_exact(figure(stand_in, "r3_kohm", "the stand-in run") * 1e3)
    compare([(name, exact[name], figure(stand_in, name, "the stand-in run"), "deg" if name.endswith("deg") else "db" if name.endswith("db") else "")
             for name in exact])

    instances = amp_tt.read_netlist(NETLIST, "servo_amp")
    roles, rz, cc, nets = amp_tt.find_roles(instances)
    values = amp_tt.run("operating.sp", operating_deck(instances, roles, nets, rz, cc))
    fingers = amp_tt.run("fingers.sp", amp_tt.finger_deck(roles, values))
    model, beta, inn_total, loops, noise, supply, ratios = hand_tt(roles, values, fingers)
    noise_nv = amp_tt.nano(sum(thermal + flicker for thermal, flicker in noise.values()))
    bench = bench_run("tt", "bench_tt")

    print(f"\nA2 at rest at tt, schematic ({NETLIST.relative_to(ROOT)})")
    print(f"gm1 {model['gm1'] * 1e6:.2f} uS, gm6 {model['gm6'] * 1e6:.2f} uS, g1 {model['g1'] * 1e9:.1f} nS, "
          f"gds6 + gds7 {(model['g2'] - 1 / values['r3']) * 1e9:.1f} nS, 1/R3 {1e9 / values['r3']:.1f} nS")
    print(f"first stage {model['gm1'] / model['g1']:.1f}, second stage {model['gm6'] / model['g2']:.2f}")
    print(f"Cc {model['cc'] * 1e12:.3f} pF, Rz {model['rz'] / 1e3:.2f} kOhm, 1/gm6 {1e-3 / model['gm6']:.2f} kOhm, "
          f"C1 {model['c1'] * 1e15:.1f} fF, C2 {model['c2'] * 1e12:.3f} pF, inn {inn_total * 1e15:.0f} fF, beta {beta:.4f}")
    for key, name in (("p1", "dominant pole"), ("z", "nulling zero"), ("p2", "output pole"), ("pm", "mirror pole"),
                      ("zp", "pair Cdg zero"), ("zm", "mirror Cdg zero"), ("p3", "pole of Rz")):
        print(f"  {name:16} {model[key] / 1e6:10.4f} MHz")
    turn, tail, sink, r3_current = ratios
    print(f"mirror ratios: turn {turn:.2f}, tail {tail:.2f}, sink {sink:.2f}, and R3 draws {r3_current * 1e6:.3f} uA into v9")
    for role, (thermal, flicker) in noise.items():
        print(f"hand noise of {role}: {amp_tt.nano(thermal):.2f} thermal, {amp_tt.nano(flicker):.2f} flicker nV/rtHz")
    for level, name in ((1, "one pole"), (2, "output pole and zero"), (3, "with mirror and Cdg"), (4, "nodal, mirror and Cdg")):
        print(f"loop, {name:22} crossover {loops[level][0]:.3f} MHz, margin {loops[level][1]:.1f} deg")
    compare([
        ("gain at rest (dB)", 20 * math.log10(model["a0"]), figure(bench, "gain_rest_db", "the bench"), "db"),
        ("crossover at rest, model (MHz)", loops[3][0], figure(bench, "ugbw_rest_mhz", "the bench"), ""),
        ("margin at rest, model (deg)", loops[3][1], figure(bench, "phase_margin_rest_deg", "the bench"), "deg"),
        ("crossover at rest, nodal (MHz)", loops[4][0], figure(bench, "ugbw_rest_mhz", "the bench"), ""),
        ("margin at rest, nodal (deg)", loops[4][1], figure(bench, "phase_margin_rest_deg", "the bench"), "deg"),
        ("input noise at rest (nV/rtHz)", noise_nv, figure(bench, "noise_rest_nv", "the bench"), ""),
        ("supply at rest (uA)", supply * 1e6, figure(bench, "supply_ua", "the bench"), ""),
    ])

    print("\nsource current at slow_cold from single fingers")
    benches = {"tt": bench, "slow_cold": bench_run("slow_cold", "bench_slow_cold"),
               "fast_hot": bench_run("fast_hot", "bench_fast_hot")}
    bench = benches["slow_cold"]
    _, values, _ = finger_currents("slow_cold", roles, nets)
    source = (len(roles["output"]) * figure(values, "output_finger", "the finger run")
              - len(roles["sink"]) * figure(values, "ceiling_sink_finger", "the finger run"))
    compare([("source at 1.47 V (uA)", source * 1e6, figure(bench, "source_ua", "the bench"), "")])
    deeper = "\n".join(line.replace(f"vrefi -{OVERDRIVE}", f"vrefi -{2 * OVERDRIVE}") for line in bench_lines(False))
    if deeper == "\n".join(bench_lines(False)):
        fail("could not find the source overdrive in the bench")
    doubled = amp_tt.run("overdrive_slow_cold.sp", "\n".join(["* twice the overdrive", header("slow_cold"), deeper, ""]))
    print(f"with {2 * OVERDRIVE} V of overdrive: {figure(doubled, 'source_ua', 'the overdrive run'):.2f} uA")

    print("\nsink at 0.14 V from a single finger, and the shortfall where VDS = VDSAT")
    print(f"{'corner':10} {'VDSAT mV':>9} {'finger %':>9} {'bench %':>9} {'at VDSAT %':>11}")
    headroom = {}
    for corner in CORNERS:
        headroom[corner], values, sweep = finger_currents(corner, roles, nets)
        vdd = CORNERS[corner][3]
        vdsat = figure(values, "sink_vdsat", "the finger run")
        print(f"{corner:10} {vdsat * 1e3:9.1f} {shortfall(sweep, SINK_LOW, vdd):9.2f} "
              f"{figure(benches[corner], 'sink_shortfall_pct', 'the bench'):9.2f} {shortfall(sweep, vdsat, vdd):11.2f}")

    print("\nfirst stage in the open-loop copies: VDS of the inp side of the pair, and inn - inp")
    for corner, values in headroom.items():
        print(f"{corner:10} " + "  ".join(
            f"{point}: {values[f'pair_vds_{point}'] * 1e3:6.1f} mV, {values[f'input_error_{point}'] * 1e3:7.3f} mV"
            for point in ("rest", "full")))


if __name__ == "__main__":
    main()
