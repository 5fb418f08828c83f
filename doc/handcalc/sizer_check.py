#!/usr/bin/env python3
"""Hand check of the sizer's predictions, from the sizes and the committed gm/ID tables."""

import argparse
import cmath
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path.cwd()
TABLES = ROOT / "gmid/tables"
BOLTZMANN = 1.380649e-23
SIGNAL = 16e3
WIDTH = 10.0

# a figure within this ratio (or these degrees) of the sizer's holds
RATIO_BOUND = 1.4
DEGREE_BOUND = 8.0


def fail(message):
    sys.exit(f"sizer_check: {message}")


# gm/ID tables

class Table:
    """One swept table, held as curves of rising VGS for each length and drain voltage."""

    def __init__(self, device, process, celsius):
        temperature = f"m{-celsius}" if celsius < 0 else str(celsius)
        self.path = TABLES / f"{device}_{process}_{temperature}.csv"
        if not self.path.exists():
            fail(f"{self.path} is missing")
        lines = [line for line in self.path.read_text().splitlines() if line and not line.startswith("#")]
        reader = csv.DictReader(lines)
        self.curves = {}
        for row in reader:
            values = {key: float(value) for key, value in row.items()}
            self.curves.setdefault((values["l"], values["vds"]), []).append(values)
        for curve in self.curves.values():
            curve.sort(key=lambda point: point["vgs"])
        self.lengths = sorted({length for length, _ in self.curves})
        self.drains = sorted({drain for _, drain in self.curves})
        width = next(line for line in self.path.read_text().splitlines() if "width_um" in line).split()[-1]
        if float(width) != WIDTH:
            fail(f"{self.path} is swept at {width} um, not {WIDTH} um")

    def bracket(self, vds):
        if not self.drains[0] <= vds <= self.drains[-1]:
            fail(f"VDS = {vds:.3f} V is outside the sweep of {self.path.name}")
        for low, high in zip(self.drains, self.drains[1:]):
            if low <= vds <= high:
                return low, high, (vds - low) / (high - low)

    def swept(self, length):
        if length not in self.lengths:
            fail(f"L = {length} um is not swept in {self.path.name}")
        return length

    @staticmethod
    def blend(a, b, t):
        return {key: a[key] + t * (b[key] - a[key]) for key in a}

    def at_density(self, length, vds, id_w):
        """The point on the curve where ID/W is met, between gate steps on a log scale of ID."""
        def on(drain):
            points = self.curves[(self.swept(length), drain)]
            for a, b in zip(points, points[1:]):
                if a["id_w"] <= id_w <= b["id_w"] and a["id_w"] > 0:
                    return self.blend(a, b, math.log(id_w / a["id_w"]) / math.log(b["id_w"] / a["id_w"]))
            fail(f"ID/W = {id_w:.3e} A/um is outside {self.path.name} at L = {length} um, VDS = {drain} V")
        low, high, t = self.bracket(vds)
        return self.blend(on(low), on(high), t)

    def at_gate(self, length, vds, vgs):
        def on(drain):
            points = self.curves[(self.swept(length), drain)]
            for a, b in zip(points, points[1:]):
                if a["vgs"] <= vgs <= b["vgs"]:
                    return self.blend(a, b, (vgs - a["vgs"]) / (b["vgs"] - a["vgs"]))
            fail(f"VGS = {vgs:.3f} V is outside {self.path.name}")
        low, high, t = self.bracket(vds)
        return self.blend(on(low), on(high), t)


class Device:
    """A whole transistor: a table point scaled by its width and current."""

    def __init__(self, point, current, width):
        self.point, self.id, self.width = point, current, width
        self.gm = point["gm_id"] * current
        self.gds = point["gds_id"] * current
        self.vgs = point["vgs"]
        self.vdsat = point["vdsat"]
        self.gate = point["cgg_w"] * width
        self.drain = (point["cgd_w"] + point["cdb_w"]) * width
        self.cdg = point["cdg_w"] * width
        self.noise = (point["sid_thermal_16k"] + point["sid_flicker_16k"]) * width


def carrying(table, length, width, current, vds):
    return Device(table.at_density(length, vds, current / width), current, width)


def diode(table, length, width, current):
    """A diode-connected device, with VDS walked onto VGS."""
    vds = 0.6
    for _ in range(20):
        device = carrying(table, length, width, current, vds)
        if abs(device.vgs - vds) < 1e-5:
            break
        vds = device.vgs
    return device


# design, corners and sizes

def load(path):
    design = tomllib.loads((ROOT / "designs/ambient_tia.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/ambient_tia.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if not path.exists():
        fail(f"{path} is missing; run make build first")
    return design, corners, json.loads(path.read_text())


def passives(corner):
    path = TABLES / f"passives_{corner}.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    row = next(csv.DictReader(lines))
    return {key: float(value) for key, value in row.items() if key not in ("corner", "res", "cap")}


class Conditions:
    def __init__(self, design, corner):
        self.name = corner["name"]
        self.vdd = corner["vdd"]
        self.kelvin = corner["temp"] + 273.15
        self.nfet = Table("nfet_01v8", corner["process"], corner["temp"])
        self.pfet = Table("pfet_01v8", corner["process"], corner["temp"])
        self.passives = passives(self.name)
        bias = design["bias"]
        self.ibias = bias["ibias_ua"] * 1e-6 * bias["factors"][self.name]
        self.vrefi = bias["vrefi_v"] * self.kelvin / 300.15
        self.vcm = bias["vcm_v"] * self.kelvin / 300.15


def whole(finger, count=None):
    return WIDTH * (finger["fingers"] if count is None else count)


# the amplifier at rest, by mirror ratios

def operating_point(sizes, at):
    n, p = at.nfet, at.pfet
    bias_l = sizes["bias_n"]["l"]
    tail_current = at.ibias * sizes["tail_fingers"]
    sink_current = at.ibias * sizes["sink_fingers"]
    half = tail_current / 2

    devices = {}
    devices["sink"] = carrying(n, bias_l, WIDTH * sizes["sink_fingers"], sink_current, at.vcm)
    devices["output"] = carrying(p, sizes["output"]["l"], whole(sizes["output"]), sink_current, at.vdd - at.vcm)
    n2 = at.vdd - devices["output"].vgs

    # ABBA halves, so each side has twice the fingers of one half
    mirror_width = 2 * whole(sizes["mirror"])
    pair_width = 2 * whole(sizes["pair"])
    devices["mirror_in"] = diode(n, sizes["mirror"]["l"], mirror_width, half)
    n1 = devices["mirror_in"].vgs
    devices["mirror_out"] = carrying(n, sizes["mirror"]["l"], mirror_width, half, n2)
    tail = at.vrefi + 1.0
    for _ in range(20):
        devices["pair_inn"] = carrying(p, sizes["pair"]["l"], pair_width, half, tail - n1)
        settled = abs(at.vrefi + devices["pair_inn"].vgs - tail) < 1e-5
        tail = at.vrefi + devices["pair_inn"].vgs
        if settled:
            break
    devices["pair_inp"] = carrying(p, sizes["pair"]["l"], pair_width, half, tail - n2)
    supply = at.ibias * (2 + sizes["tail_fingers"] + sizes["sink_fingers"])
    return devices, {"n1": n1, "n2": n2, "tail": tail}, supply


class Amplifier:
    """Two-stage Miller amplifier with Rz, the mirror doublet and the Cdg zeros."""

    def __init__(self, devices, sizes, at, load):
        pair, mirror_in, mirror_out = devices["pair_inp"], devices["mirror_in"], devices["mirror_out"]
        output, sink = devices["output"], devices["sink"]
        side = sizes["cc_side"]
        self.cc = (at.passives["mim_ff_per_um2"] * side * side + at.passives["mim_ff_per_um"] * 4 * side) * 1e-15
        self.rz = at.passives["xhigh_ohm_per_um"] * sizes["rz_length"] + at.passives["xhigh_heads_ohm"]
        self.gm1, self.gm6 = pair.gm, output.gm
        self.g1 = pair.gds + mirror_out.gds
        self.g2 = output.gds + sink.gds
        self.c1 = output.gate + pair.drain + mirror_out.drain
        self.c2 = load + output.drain + sink.drain
        # A diode's drain charge follows its gate, so its Cdg comes off the mirror node.
        self.cm = mirror_in.gate - mirror_in.cdg + mirror_out.gate + mirror_in.drain + devices["pair_inn"].drain
        self.gain = self.gm1 / self.g1 * self.gm6 / self.g2
        self.p1 = self.g1 * self.g2 / (2 * math.pi * self.gm6 * self.cc)
        self.z = 1 / (2 * math.pi * self.cc * (self.rz - 1 / self.gm6))
        self.p3 = 1 / (2 * math.pi * self.rz * self.c1)
        self.pm = mirror_in.gm / (2 * math.pi * self.cm)
        self.zp = self.gm1 / (2 * math.pi * pair.cdg)
        self.zm = mirror_out.gm / (2 * math.pi * mirror_out.cdg)
        self.load(0.0)

    def load(self, extra):
        c2 = self.c2 + extra
        self.p2 = self.gm6 * self.cc / (2 * math.pi * (self.c1 * c2 + self.cc * (self.c1 + c2)))

    def __call__(self, f):
        s = 1j * f
        value = self.gain / (1 + s / self.p1) * (1 + s / self.z) / (1 + s / self.p2) / (1 + s / self.p3)
        # half the signal passes the mirror, and both paths lag by Cdg
        pair = 1 - s / self.zp
        return value * (pair + pair * (1 - s / self.zm) / (1 + s / self.pm)) / 2


def unity(function, low=1e2, high=1e10):
    if not (abs(function(low)) > 1 > abs(function(high))):
        fail(f"no unity crossing between {low:.0e} and {high:.0e} Hz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def margin(function, f):
    return 180 + math.degrees(cmath.phase(function(f)))


# the figures

def tia_amp(design, sizing, at):
    sizes = sizing["tia_amp"]["sizes"]
    network = design["network"]
    devices, nodes, supply = operating_point(sizes, at)
    amplifier = Amplifier(devices, sizes, at, design["tia_amp"]["load_pf"] * 1e-12)
    noise = sum(devices[name].noise for name in ("pair_inn", "pair_inp", "mirror_in", "mirror_out")) / amplifier.gm1 ** 2

    figures = {}
    figures["gain_db"] = amplifier.gain
    r3, r4 = network["r3_kohm"] * 1e3, network["r4_mohm"] * 1e6
    # in the TIA at DC inn stays still, so out drives R4 and R3 in series
    figures["loaded_gain"] = amplifier.gm1 / amplifier.g1 * amplifier.gm6 / (amplifier.g2 + 1 / (r4 + r3))
    ugbw = unity(amplifier)
    figures["ugbw_mhz"] = ugbw / 1e6
    figures["phase_margin_deg"] = margin(amplifier, ugbw)
    figures["gbw_16k_mhz"] = abs(amplifier(SIGNAL)) * SIGNAL / 1e6
    figures["noise_nv"] = math.sqrt(noise) * 1e9

    # TIA loop, with Cf in series with the input node on the output
    cf = network["cf_pf"] * 1e-12
    cin = network["diode_pf"] * 1e-12 + devices["pair_inn"].gate / 2

    def admittances(f):
        s = 2j * math.pi * f
        return 1 / r4 + s * cf, 1 / r3 + s * cin

    amplifier.load(cf * cin / (cf + cin))

    def loop(f):
        feedback, ground = admittances(f)
        return amplifier(f) * feedback / (feedback + ground)

    crossover = unity(loop)
    figures["crossover_khz"] = crossover / 1e3
    figures["loop_phase_margin_deg"] = margin(loop, crossover)
    feedback, ground = admittances(SIGNAL)
    kt4 = 4 * BOLTZMANN * at.kelvin
    figures["input_noise_pa"] = math.sqrt(kt4 / r3 + kt4 / r4 + noise * abs(feedback + ground) ** 2) * 1e12
    figures["supply_ua"] = supply * 1e6
    figures["swing_low_v"] = devices["sink"].vdsat
    figures["swing_top_v"] = devices["output"].vdsat
    return devices, nodes, amplifier, figures


def source(sizing, at):
    """Current the output device gives with its gate on vss at vdd - 0.15 V, less the sink's."""
    sizes = sizing["servo_amp"]["sizes"]
    output = at.pfet.at_gate(sizes["output"]["l"], 0.15, at.vdd)
    return (output["id_w"] * whole(sizes["output"]) - at.ibias * sizes["sink_fingers"]) * 1e6


def sink_headroom(sizing, at):
    """How far v9 = 0.14 V stands above the sink's VDSAT at its mirrored current."""
    sizes = sizing["servo_amp"]["sizes"]
    sink = carrying(at.nfet, sizes["bias_n"]["l"], WIDTH * sizes["sink_fingers"], at.ibias * sizes["sink_fingers"], 0.14)
    return (0.14 - sink.vdsat) * 1e3


def servo_rz(design, sizing, at):
    """servo_amp's Rz and 1/gm6 at v9 with no light, at full light and at vcm, with R3 at its tt value."""
    sizes = sizing["servo_amp"]["sizes"]
    network = design["network"]
    r3, r4 = network["r3_kohm"] * 1e3, network["r4_mohm"] * 1e6
    rz = at.passives["xhigh_ohm_per_um"] * sizes["rz_length"] + at.passives["xhigh_heads_ohm"]
    sink_current = at.ibias * sizes["sink_fingers"]
    points = {
        "no light": at.vrefi - r3 * (at.vcm - at.vrefi) / r4,
        "full light": at.vrefi + r3 * (network["full_ua"] * 1e-6 - (at.vcm - at.vrefi) / r4),
        "vcm": at.vcm,
    }
    inverse = {}
    for name, v9 in points.items():
        # m6 carries the sink's current and what R3 takes from v9
        output = carrying(at.pfet, sizes["output"]["l"], whole(sizes["output"]), sink_current + (v9 - at.vrefi) / r3, at.vdd - v9)
        inverse[name] = (v9, 1 / output.gm)
    return rz, inverse


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default="build/ambient_tia/sizing.json", help="the sizing file to check")
    design, corners, sizing = load(ROOT / parser.parse_args().sizing)
    tt = Conditions(design, corners["tt"])
    devices, nodes, amplifier, figures = tia_amp(design, sizing, tt)

    print("tia_amp at tt by mirror ratios, from the tables")
    print(f"{'device':11} {'ID uA':>7} {'W um':>6} {'gm/ID':>6} {'gm uS':>7} {'gds nS':>7} {'VGS V':>6} {'VDSAT mV':>9}")
    for name, device in devices.items():
        print(f"{name:11} {device.id * 1e6:7.3f} {device.width:6.0f} {device.point['gm_id']:6.2f} {device.gm * 1e6:7.2f} "
              f"{device.gds * 1e9:7.1f} {device.vgs:6.3f} {device.vdsat * 1e3:9.1f}")
    print(f"n1 {nodes['n1']:.3f} V, n2 {nodes['n2']:.3f} V, tail {nodes['tail']:.3f} V")
    print(f"Cc {amplifier.cc * 1e12:.3f} pF, Rz {amplifier.rz / 1e3:.2f} kOhm, 1/gm6 {1e-3 / amplifier.gm6:.2f} kOhm, "
          f"C1 {amplifier.c1 * 1e15:.1f} fF, C2 {amplifier.c2 * 1e12:.3f} pF, mirror node {amplifier.cm * 1e15:.0f} fF")
    amplifier.load(0.0)
    for name, value in (("dominant pole", amplifier.p1), ("nulling zero", amplifier.z), ("output pole, 10 pF", amplifier.p2),
                        ("mirror pole", amplifier.pm), ("pair Cdg zero", amplifier.zp), ("mirror Cdg zero", amplifier.zm),
                        ("pole of Rz", amplifier.p3)):
        print(f"  {name:18} {value:12.4g} Hz")

    # the sizer sets Rz from gm6 at rest, which for servo_amp is v9 with no light
    rz, inverse = servo_rz(design, sizing, tt)
    print(f"\nservo_amp at tt: Rz {rz / 1e3:.2f} kOhm")
    for name, (v9, value) in inverse.items():
        print(f"  {name:10} v9 {v9:.3f} V, 1/gm6 {value / 1e3:.2f} kOhm, Rz {rz / value:.2f} times 1/gm6")

    # one figure of each kind: label, amplifier, corner, hand, the sizer's name or value, how compared
    a1 = sizing["tia_amp"]["predictions"]["tt"]
    rows = [
        ("DC gain (V/V)", "tia_amp", "tt", figures["gain_db"], 10 ** (a1["gain_db"] / 20), "ratio"),
        ("DC gain with R4 and R3 (V/V)", "tia_amp", "tt", figures["loaded_gain"], 10 ** (a1["loaded_gain_db"] / 20), "ratio"),
        ("UGBW (MHz)", "tia_amp", "tt", figures["ugbw_mhz"], "ugbw_mhz", "ratio"),
        ("phase margin (deg)", "tia_amp", "tt", figures["phase_margin_deg"], "phase_margin_deg", "deg"),
        ("gain-bandwidth at 16 kHz (MHz)", "tia_amp", "tt", figures["gbw_16k_mhz"], "gbw_16k_mhz", "ratio"),
        ("input noise (nV/rtHz)", "tia_amp", "tt", figures["noise_nv"], "noise_nv", "ratio"),
        ("TIA loop phase margin (deg)", "tia_amp", "tt", figures["loop_phase_margin_deg"], "loop_phase_margin_deg", "deg"),
        ("TIA loop crossover (kHz)", "tia_amp", "tt", figures["crossover_khz"], "crossover_khz", "ratio"),
        ("TIA input current noise (pA/rtHz)", "tia_amp", "tt", figures["input_noise_pa"], "input_noise_pa", "ratio"),
        ("supply current (uA)", "tia_amp", "tt", figures["supply_ua"], "supply_ua", "ratio"),
        ("swing, bottom above vss (V)", "tia_amp", "tt", figures["swing_low_v"], "swing_low_v", "ratio"),
        ("swing, top below vdd (V)", "tia_amp", "tt", figures["swing_top_v"], tt.vdd - a1["swing_high_v"], "ratio"),
        ("source at vdd - 0.15 V (uA)", "servo_amp", "slow_cold", source(sizing, Conditions(design, corners["slow_cold"])),
         "source_ua", "ratio"),
        ("sink headroom at 0.14 V (mV)", "servo_amp", "fast_hot", sink_headroom(sizing, Conditions(design, corners["fast_hot"])),
         "sink_headroom_mv", "ratio"),
    ]

    print("\nhand figures against the sizer's predictions")
    print(f"{'figure':34} {'amplifier':9} {'corner':9} {'hand':>10} {'sizer':>10} {'ratio':>8}  result")
    misses = 0
    for label, amp, corner, hand, predicted, kind in rows:
        if isinstance(predicted, str):
            name = predicted
            predicted = sizing[amp]["predictions"].get(corner, {}).get(name)
            if predicted is None:
                fail(f"the sizing file has no prediction {name} of {amp} at {corner}")
        if not (math.isfinite(hand) and math.isfinite(predicted)) or (kind == "ratio" and predicted <= 0):
            fail(f"{label}: hand {hand} against sizer {predicted}")
        if kind == "deg":
            measure = hand - predicted
            holds = abs(measure) <= DEGREE_BOUND
            text = f"{measure:+8.2f}"
        else:
            measure = hand / predicted
            holds = 1 / RATIO_BOUND <= measure <= RATIO_BOUND
            text = f"{measure:8.3f}"
        misses += not holds
        print(f"{label:34} {amp:9} {corner:9} {hand:10.4g} {predicted:10.4g} {text}  {'holds' if holds else 'miss'}")
    if misses:
        print(f"{misses} figures outside {RATIO_BOUND} times or {DEGREE_BOUND} deg")
        sys.exit(1)


if __name__ == "__main__":
    main()
