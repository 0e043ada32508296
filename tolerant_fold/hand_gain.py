"""fc_ota's differential gain as gm1 Rout, on the devices' simulated operating point."""

import math

from . import DesignError, benches

DEVICES = {"m1": "nfet", "m3": "pfet", "m5": "pfet", "m7": "nfet", "m9": "nfet"}
QUANTITIES = ("gm", "gds", "gmbs", "id")

# both sides, in rout_ohm's order: M1's side drives outn, M2's side outp
SIDES = {"outn": ("m1", "m3", "m5", "m7", "m9"), "outp": ("m2", "m4", "m6", "m8", "m10")}
BOTH_SIDES = {device: kind for side in SIDES.values() for device, kind in zip(side, DEVICES.values())}


def op_deck(bench_text, devices=DEVICES):
    """The bench with its .control block replaced by an operating point and the devices' prints."""
    return benches.op_deck(bench_text, devices, QUANTITIES)


def op_point(values, devices=DEVICES):
    """{device: {quantity: value}} from ngspice.values(); every quantity of every device must be there."""
    point = {}
    for device in devices:
        point[device] = {}
        for quantity in QUANTITIES:
            found = values.get(f"{quantity}_{device}")
            if not found:
                raise DesignError(f"operating point: {quantity}_{device} not printed")
            point[device][quantity] = abs(found[-1])
    return point


def rout_ohm(point):
    """Output resistance of one side of the folded cascode, the up and down branches in parallel.

    up = ro5 + ro31 + (gm5 + gmb5) ro5 ro31 with ro31 = 1 / (gds3 + gds1), as M1 loads the folding node;
    down = ro7 + ro9 + (gm7 + gmb7) ro7 ro9. Keys m1, m3, m5, m7, m9 name the roles on either side."""
    ro = {device: 1 / quantities["gds"] for device, quantities in point.items()}
    ro31 = 1 / (point["m3"]["gds"] + point["m1"]["gds"])
    up = ro["m5"] + ro31 + (point["m5"]["gm"] + point["m5"]["gmbs"]) * ro["m5"] * ro31
    down = ro["m7"] + ro["m9"] + (point["m7"]["gm"] + point["m7"]["gmbs"]) * ro["m7"] * ro["m9"]
    return up * down / (up + down)


def gain_db(point):
    """Differential gain (outp - outn) / (inp - inn) = gm1 Rout, in dB."""
    return 20 * math.log10(point["m1"]["gm"] * rout_ohm(point))


def side_point(point, side):
    """One output's devices under rout_ohm's keys: outp's M2, M4, M6, M8, M10 become m1, m3, m5, m7, m9."""
    return {role: point[device] for role, device in zip(SIDES["outn"], SIDES[side])}


def held_cm_gain_db(point):
    """Differential gain with the output CM held, gm1 2 Rp Rn / (Rp + Rn), in dB; gm1 is M1 and M2's mean.

    At an unbalanced output Rp and Rn differ. Holding the output CM adds the same current to both outputs,
    which brings the gain down to this harmonic mean from the gm1 (Rp + Rn) / 2 of a frozen cmfb."""
    gm1 = (point["m1"]["gm"] + point["m2"]["gm"]) / 2
    rp, rn = rout_ohm(side_point(point, "outp")), rout_ohm(side_point(point, "outn"))
    return 20 * math.log10(gm1 * 2 * rp * rn / (rp + rn))


def printed(values, name):
    """The one value ngspice printed under name; none, or more than one, stops."""
    found = values.get(name)
    if not found:
        raise DesignError(f"{name} not printed")
    if len(found) != 1:
        raise DesignError(f"{name} printed {len(found)} times")
    return found[0]
