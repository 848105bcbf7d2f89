# Bectil error budget and sizing

import argparse
import math
import sys
from dataclasses import dataclass

from bectil import gmid

# Product figures
BITS = 6
UNITS = 2**BITS - 1
LSB = 50e-9
FULL_SCALE = UNITS * LSB
REFERENCE = 1e-6
VPC_BRANCH = 0.5e-6
VDD_MIN, VDD_TYP = 1.08, 1.2
OUTPUT_MAX = 0.6
REPLICA_UNITS = 20

# Kit mismatch model, per device (VT in V um, beta in fraction um, W and L in m)
MISMATCH = {
    "pmos": {"avt": 2.2e-3, "abeta": 0.0033, "sigma_w": 4e-9, "sigma_l": 2e-9},
    "nmos": {"avt": 3.9e-3, "abeta": 0.005, "sigma_w": 4e-9, "sigma_l": 2e-9},
}

# Targets
SIGMA_UNIT_TARGET = 0.010
SIGMA_MIRROR_TARGET = 0.005
SOURCE_MARGIN = 0.05
CASCODE_MARGIN = 0.03
SWITCH_TRIODE = 0.05
GATE_CURRENT_PER_UNIT = 30e-12
# VPC at ss, 0 C and 1.08 V, from the bias operating points
VPC_COLD = 0.48
SINK_MARGIN = 0.05
GATES_ON_VPB = UNITS + REPLICA_UNITS

# Distribution of the worst code over 63 codes and 30 seeds, in sigma_u
DNL_MEDIAN, DNL_P90 = 19.0, 25.0
INL_MEDIAN, INL_P99 = 11.6, 18.0


@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    current: float
    vds: float = 0.6
    segments: int = 1
    fingers: int = 1
    reason: str = ""


def um(value):
    return value * 1e6


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def sigma_current(kind, gm_id, w, l, segments=1):
    """Relative current sigma of a stack of equal W L segments, in the kit's mismatch model.
    VT and beta follow the whole gate area. Each segment draws its own W and L,
    so those terms average over the stack."""
    model = MISMATCH[kind]
    area = um(w) * um(l) * segments
    vt = gm_id * model["avt"] / math.sqrt(area)
    beta = model["abeta"] / math.sqrt(area)
    geometry = ((model["sigma_w"] / w) ** 2 + (model["sigma_l"] / l) ** 2) / segments
    return math.sqrt(vt**2 + beta**2 + geometry)


def segment_point(table, device):
    """Operating point of one device. A stack of n segments acts as one segment of width W/n."""
    gmid.check_length(device.l)
    gmid.finger_count(device.w, device.fingers)
    return table.point(device.l, device.vds, density=device.current * device.segments / device.w)


def size_source(table):
    """Unit source: longest legal L, then the width that meets the sigma target."""
    l = gmid.L_MAX
    w = 1e-6
    while True:
        point = table.bias(w, l, LSB)
        if sigma_current("pmos", point.gmid, w, l) <= SIGMA_UNIT_TARGET or w >= gmid.W_MAX:
            return Device("unit source", "pmos", w, l, LSB, reason=f"sigma_u <= {SIGMA_UNIT_TARGET:.1%}")
        w = round(w + 0.5e-6, 9)


def size_cascode(table, gm_id=28.0, l=1e-6):
    """Cascode in weak inversion for a small VDSsat, rounded to 0.5 um."""
    w, fingers = table.width(gm_id, LSB, l)
    w = max(round_up(w, 0.5e-6), gmid.W_MIN)
    return Device("unit cascode", "pmos", w, l, LSB, reason=f"gm/ID near {gm_id:g}")


def size_switch(table, gm_id=28.0, l=0.5e-6):
    """Unit switch at the cascode's current density, bit k uses 2^k fingers."""
    w, fingers = table.width(gm_id, LSB, l)
    w = max(round_up(w, 0.5e-6), gmid.W_MIN)
    return Device("unit switch", "pmos", w, l, LSB, vds=0.3, reason="equal density in every pair")


def size_mirror(table, cold_table, segments=8, l=10e-6):
    """NMOS mirror legs of series segments, widened until the pair meets its sigma
    and the VPC sink, which shares the gate, stays saturated at ss, 0 C."""
    w = 1e-6
    while True:
        device = Device("mirror leg", "nmos", w, l, REFERENCE, vds=0.6, segments=segments)
        point = segment_point(table, device)
        cold = segment_point(cold_table, device)
        sigma = math.sqrt(2) * sigma_current("nmos", point.gmid, w, l, segments)
        saturated = cold.vdsat <= VPC_COLD - SINK_MARGIN
        if (sigma <= SIGMA_MIRROR_TARGET and saturated) or w >= gmid.W_MAX:
            device.reason = f"pair sigma {sigma:.2%}, VDSsat {cold.vdsat:.2f} V at ss 0 C"
            return device, sigma
        w = round(w + 0.5e-6, 9)


def report(tables):
    pmos, nmos = tables["pmos", "tt", 27], tables["nmos", "tt", 27]
    cold_nmos = tables["nmos", "ss", 0]
    cold_pmos = tables["pmos", "ss", 0]
    lines = []

    # Size every device
    source = size_source(pmos)
    cascode = size_cascode(pmos)
    switch = size_switch(pmos)
    mirror, mirror_sigma = size_mirror(nmos, cold_nmos)
    devices = [source, cascode, switch, mirror,
               Device("VPC stack bottom", "pmos", cascode.w * 10, cascode.l, VPC_BRANCH, fingers=10,
                      reason="cascode density, length and body"),
               Device("VPC stack top", "pmos", 1e-6, 4e-6, VPC_BRANCH, vds=0.2,
                      reason="triode drop, set from bias operating points")]

    lines.append("Device sizes (tt, 27 C)")
    lines.append(f"{'device':<18} {'W um':>6} {'L um':>6} {'seg':>3} {'I nA':>7} {'gm/ID':>6} {'VGS V':>6} {'VDSsat V':>8}  reason")
    points = {}
    for device in devices:
        point = segment_point(pmos if device.kind == "pmos" else nmos, device)
        points[device.name] = point
        lines.append(f"{device.name:<18} {um(device.w):>6.2f} {um(device.l):>6.2f} {device.segments:>3} "
                     f"{device.current * 1e9:>7.1f} {point.gmid:>6.1f} {point.vgs:>6.3f} {point.vdsat:>8.3f}  {device.reason}")

    # Unit sigma and linearity
    sigma_u = sigma_current("pmos", points["unit source"].gmid, source.w, source.l)
    lines += ["", "Unit matching",
              f"sigma_u = {sigma_u:.3%} (target {SIGMA_UNIT_TARGET:.1%})",
              f"DNL worst of 30 seeds: median {DNL_MEDIAN * sigma_u:.3f} LSB, 90 % point {DNL_P90 * sigma_u:.3f} LSB",
              f"INL worst of 30 seeds: median {INL_MEDIAN * sigma_u:.3f} LSB, 99 % point {INL_P99 * sigma_u:.3f} LSB"]

    # Full-scale budget
    ratio_sigma = sigma_u * math.sqrt(1 / REPLICA_UNITS + 1 / UNITS)
    mirror_point = points["mirror leg"]
    gds_over_id = mirror_point.gmid / mirror_point.gain
    vds_spread = abs((VDD_TYP - points["unit source"].vgs) - mirror_point.vgs)
    # Divide by the segment count, because a stack of n segments has the output
    # conductance of one device n times longer, about gds of a segment over n.
    lambda_error = gds_over_id * vds_spread / mirror.segments
    gate_share = GATES_ON_VPB * GATE_CURRENT_PER_UNIT / REFERENCE
    shunt_share = (VDD_TYP - mirror_point.vgs) / 1e9 / REFERENCE
    budget = [
        ("NMOS mirror mismatch, 3 sigma", 3 * mirror_sigma),
        ("NMOS mirror ratio, lambda times VDS spread", lambda_error),
        ("PMOS replica to array ratio, 3 sigma", 3 * ratio_sigma),
        ("gate tunnelling on VPB, ff 70 C", gate_share),
        ("1 GOhm shunt of the reference", shunt_share),
    ]
    total = sum(value for _, value in budget)
    lines += ["", "Full scale within 4 %"]
    lines += [f"{name:<45} {value:>7.2%}" for name, value in budget]
    lines.append(f"{'sum':<45} {total:>7.2%}  margin {0.04 - total:.2%}")

    # Headroom at ss, 0 C
    cold_source = cold_pmos.bias(source.w, source.l, LSB)
    cold_cascode = cold_pmos.bias(cascode.w, cascode.l, LSB)
    stack = [
        ("source VSD, VDSsat + margin", cold_source.vdsat + SOURCE_MARGIN),
        ("cascode VSD, VDSsat + margin", cold_cascode.vdsat + CASCODE_MARGIN),
        ("switch VSD, triode", SWITCH_TRIODE),
        ("output", OUTPUT_MAX),
    ]
    used = sum(value for _, value in stack)
    lines += ["", f"Headroom at ss, 0 C, {VDD_MIN} V"]
    lines += [f"{name:<45} {value:>6.3f} V" for name, value in stack]
    lines.append(f"{'spare':<45} {VDD_MIN - used:>6.3f} V")

    # Power
    supply = FULL_SCALE + REFERENCE + REFERENCE + VPC_BRANCH
    lines += ["", f"Full-scale power at {VDD_TYP} V: {supply * VDD_TYP * 1e6:.2f} uW (limit 14 uW)"]

    # Unit operating point at both ends of the corners
    lines += ["", "Unit source at 50 nA"]
    for key in (("pmos", "tt", 27), ("pmos", "ss", 0)):
        point = tables[key].bias(source.w, source.l, LSB)
        lines.append(f"{key[1]} {key[2]} C: gm/ID = {point.gmid:.1f}, VSG = {point.vgs:.3f} V, VDSsat = {point.vdsat:.3f} V")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bectil.sizing", description="Print the error budget and device sizes.")
    parser.add_argument("--tables", default="build/gmid", help="folder of gm/ID tables")
    args = parser.parse_args(argv)

    print(f"loading gm/ID tables from {args.tables}", file=sys.stderr)
    try:
        tables = {(device, corner, temp): gmid.load(device=device, corner=corner, temp=temp, directory=args.tables)
                  for device, corner, temp in (("pmos", "tt", 27), ("nmos", "tt", 27), ("pmos", "ss", 0),
                                                     ("nmos", "ss", 0))}
        print(report(tables))
    except gmid.GmidError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
