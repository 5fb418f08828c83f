#!/usr/bin/env python3
"""Thresholds of sc_servo's `above` comparator, from a slow ramp of out in hold."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amp_tt  # noqa: E402
import servo_amp_checks  # noqa: E402

ROOT = amp_tt.ROOT
NETLISTS = {
    "schematic": [ROOT / "build/spice/servo_amp.spice", ROOT / "build/spice/sc_servo.spice"],
    "extracted": [ROOT / "build/signoff/ambient_tia/netlists/servo_amp.spice", ROOT / "build/signoff/ambient_tia/netlists/sc_servo.spice"],
}
PERIOD = 2e-6
# out runs from 20 mV below vcm to 70 mV above and back, each way in RAMP
LOW, HIGH, RAMP = -0.02, 0.07, 400e-6

# The references come through the bench's impedances, as in benches/sc_servo_signal.sp.
# In hold the phases stay low, so only the comparators see out.
BENCH = """
braw raw_source 0 v = 0.2*(temper+273.15)/300.15
rraw raw_source vrefi_raw 67k
craw vrefi_raw 0 10p
rfilter vrefi_raw vrefi 10meg
cfilter vrefi 0 20p
bcm cm_source 0 v = 0.6*(temper+273.15)/300.15
rcm cm_source vcm 300k
ccm vcm 0 10p
bhold hold_source 0 v = 0.184*(temper+273.15)/300.15
rhold hold_source vhold 10meg
chold vhold 0 20p
vramp ramp 0 pwl(0 {low} 20u {low} {top} {high} {end} {low})
bout out 0 v = v(vcm) + v(ramp)
xr3 v9 sum 0 r3
bsum sum 0 v = 0.2*(temper+273.15)/300.15
bibias vdd ibias i = {{ibias_nom}}*(0.58*(temper-27)*(temper-85)/(67*125) - (temper+40)*(temper-85)/(67*58) + 1.63*(temper+40)*(temper-27)/(125*58))
vdd vdd 0 {{vdd}}
vddc vddc 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} {half} 5n 5n {edge} {period})
vrst rst 0 {{vdd}}
xdut out vcm vrefi_raw vrefi vhold v9 clk rst ibias vdd vddc 0 sc_servo
.options method=gear reltol=1e-3
.control
tran 50n {end}
let middle = {vdd_half}
meas tran rising_at when v(xdut.above)=$&middle rise=1
meas tran falling_at when v(xdut.above)=$&middle fall=1
meas tran rising_v find v(ramp) at=$&rising_at
meas tran falling_v find v(ramp) at=$&falling_at
.endc
.end
"""

VDD = {corner: values[3] for corner, values in servo_amp_checks.CORNERS.items()}


def deck(corner, netlists):
    top = 20e-6 + RAMP
    body = BENCH.format(low=LOW, high=HIGH, top=top, end=top + RAMP, half=PERIOD / 2, edge=PERIOD / 2 - 5e-9, period=PERIOD, vdd_half=VDD[corner] / 2)
    includes = "\n".join(f".include {path}" for path in netlists)
    return f"* above comparator thresholds at {corner}\n{servo_amp_checks.header(corner, netlist=None)}\n{includes}\n{body}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", choices=sorted(NETLISTS), default="extracted")
    parser.add_argument("--folder", default="build/handcalc/sc_servo_thresholds", help="where the ngspice runs go")
    args = parser.parse_args()
    amp_tt.FOLDER = ROOT / args.folder
    # ngspice runs two threads unless its folder's .spiceinit says otherwise.
    amp_tt.FOLDER.mkdir(parents=True, exist_ok=True)
    (amp_tt.FOLDER / ".spiceinit").write_text("set num_threads=1\n")
    netlists = NETLISTS[args.netlist]
    for path in netlists:
        if not path.exists():
            amp_tt.fail(f"{path} is missing; run make build, and signoff run ... --only pex for the extracted cell")
    print(f"above comparator, out ramped {LOW * 1e3:.0f} to {HIGH * 1e3:.0f} mV about vcm over {RAMP * 1e6:.0f} us each way, {args.netlist}")
    for corner in servo_amp_checks.CORNERS:
        values = amp_tt.run(f"{corner}.sp", deck(corner, netlists))
        rising = servo_amp_checks.figure(values, "rising_v", corner)
        falling = servo_amp_checks.figure(values, "falling_v", corner)
        print(f"{corner:10} rises at {rising * 1e3:6.2f} mV, falls at {falling * 1e3:6.2f} mV, hysteresis {(rising - falling) * 1e3:5.2f} mV")


if __name__ == "__main__":
    main()
