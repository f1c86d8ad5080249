"""Fit the model's parameters from the block simulations.

Each function takes the tables that one deck of benches/model wrote and returns
the parameters that it sets, in the units of model/ground_regulator.va.
"""

import math
import os

import numpy as np

from measure.waveforms import MeasureError, read_table

# Fit band: the loop's poles and zeros, below the folding nodes' poles
BAND = (1e3, 1e7)

# Low band: where gains and conductances are flat
LOW_BAND = (1e3, 1e5)

# Scale of the stage 1 network (see the model's r1)
R1 = 1e6

# Weighted refits of the stage 1 denominator
ITERATIONS = 8


def band(freq, low, high, label):
    """Mask of the sweep points in [low, high], which must hold at least five."""
    mask = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(mask) < 5:
        raise MeasureError(f"{label}: fewer than five points between {low:g} and {high:g} Hz")
    return mask


def capacitance(freq, admittance, label):
    """Capacitance of a shunt admittance, fitted to its imaginary part."""
    mask = band(freq, *BAND, label)
    omega = 2 * math.pi * freq[mask]
    return float(np.dot(omega, admittance[mask].imag) / np.dot(omega, omega))


def conductance(freq, admittance, label):
    """Mean real part over the low band."""
    return float(np.mean(admittance[band(freq, *LOW_BAND, label)].real))


def positive(values, label):
    """Fail on a parameter that came out zero or negative."""
    for name, value in values.items():
        if not value > 0:
            raise MeasureError(f"{label}: {name} came out as {value:.4g}, not above zero")
    return values


def stage1(freq, response):
    """Gain and network of stage 1 from its response to FB.

    Fits -1/H = (1 + s T1 + s Tc / (1 + s tau)) / a1, the admittance of r1,
    the node's capacitance (T1 = r1 C1) and Cc in series with Rz (Tc = r1 Cc,
    tau = Rz Cc), by the linearised form y (1 + s tau) = b0 + b1 s + b2 s^2,
    reweighted until the weights settle.
    """
    mask = band(freq, *BAND, "stage 1 response to FB")
    s = 2j * math.pi * freq[mask]
    y = -1 / response[mask]
    tau = 0.0
    for _ in range(ITERATIONS):
        weight = 1 / np.abs(y * (1 + s * tau))
        columns = np.stack([np.ones_like(s), s, s * s, -s * y], axis=1) * weight[:, None]
        target = y * weight
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        scale = np.abs(matrix).max(axis=0)
        solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
        b0, b1, b2, tau = solution / scale
    if not (b0 > 0 and tau > 0 and b2 > 0):
        raise MeasureError(
            f"stage 1 fit has no lag network (b0 {b0:.3g}, b2 {b2:.3g}, tau {tau:.3g})")
    t1 = b2 / (b0 * tau)
    tc = b1 / b0 - t1 - tau
    values = positive({"a1": 1 / b0, "c1_total": t1 / R1, "cc": tc / R1}, "stage 1 fit")
    values["rz"] = tau / values["cc"]
    return values


def stage1_shape(freq, values):
    """Normalised stage 1 impedance Z1 / r1 of the fitted network."""
    s = 2j * math.pi * freq
    return 1 / (1 + s * R1 * values["c1_total"]
                + s * R1 * values["cc"] / (1 + s * values["rz"] * values["cc"]))


def stage1_vss(freq, response, values):
    """DC coupling kv and capacitance c1v from VSS into stage 1.

    With VDD and FB quiet, v1 / vss = (kv + s r1 c1v) Z1 / r1.
    """
    mask = band(freq, *BAND, "stage 1 response to VSS")
    q = response[mask] / stage1_shape(freq[mask], values)
    weight = 1 / np.abs(q)
    omega = 2 * math.pi * freq[mask]
    matrix = np.concatenate([np.stack([weight, 0 * omega], axis=1),
                             np.stack([0 * omega, omega * R1 * weight], axis=1)])
    vector = np.concatenate([q.real * weight, q.imag * weight])
    scale = np.abs(matrix).max(axis=0)
    (kv, c1v), *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    kv, c1v = kv / scale[0], c1v / scale[1]
    c1 = values["c1_total"] - c1v
    if c1 < 0:
        raise MeasureError(
            f"stage 1: the capacitance to VSS ({c1v:.3g} F) exceeds the node's total "
            f"({values['c1_total']:.3g} F)")
    return {"kv": float(kv), "c1v": float(c1v), "c1": float(c1)}


def stage2(freq, fb, vss, gate, vssr):
    """Stage 2, the gate node and the replica.

    fb, vss, gate and vssr are the (stage1, gate) responses to FB, to VSS, to
    a 1 A current into the gate node and to VSSR. The gate node's admittance
    is Y = gm6 + gds5 + s cg. With VSSR held at VDD, stage 2 gives
    gate Y = -(gm5 v1 + (gds5 - gdsr) vss), and for VSSR alone
    gate Y = -(gm5 v1 + gdsr vssr).
    """
    admittance = 1 / gate[1]
    total = conductance(freq, admittance, "gate node admittance")
    cg = capacitance(freq, admittance, "gate node admittance")
    low = band(freq, *LOW_BAND, "stage 2")
    gm5 = float(np.mean((-fb[1][low] / fb[0][low] * admittance[low]).real))
    gdsr = float(np.mean((-(vssr[1][low] * admittance[low] + gm5 * vssr[0][low])).real))
    gds5 = gdsr + float(np.mean((-(vss[1][low] * admittance[low] + gm5 * vss[0][low])).real))
    values = positive({"gm5": gm5, "gm6": total - gds5, "gdsr": gdsr}, "stage 2")
    values.update({"gds5": gds5, "cg": cg})
    return values


def pass_device(freq, gate_drive, drain_drive):
    """gm, gds and capacitances from the pass device's admittances.

    gate_drive and drain_drive are the (drain, gate) currents for 1 V on the
    gate and on the drain: Y21 = gm - s cgd, Y11 = s (cgs + cgd),
    Y22 = gds + s (cds + cgd), Y12 = -s cgd.
    """
    cgd = -capacitance(freq, drain_drive[1], "pass device Y12")
    values = positive({
        "gmp": conductance(freq, gate_drive[0], "pass device Y21"),
        "gdsp": conductance(freq, drain_drive[0], "pass device Y22"),
        "cgd": cgd,
    }, "pass device")
    values["cgs"] = capacitance(freq, gate_drive[1], "pass device Y11") - cgd
    values["cds"] = capacitance(freq, drain_drive[0], "pass device Y22") - cgd
    return positive(values, "pass device")


def amplifier(folder, prefix="amplifier"):
    """Stage 1 and stage 2 parameters from the amplifier deck's tables."""
    runs = {}
    for drive in ("fb", "vss", "gate", "vssr"):
        freq, vectors = read_table(os.path.join(folder, f"{prefix}_{drive}.dat"), "frequency",
                                   complex=["stage1", "gate"])
        if drive != "fb" and not np.array_equal(freq, runs["fb"][0]):
            raise MeasureError(f"{prefix}_{drive}.dat: its sweep differs from {prefix}_fb.dat")
        runs[drive] = (freq, (vectors["stage1"], vectors["gate"]))
    freq = runs["fb"][0]
    values = stage1(freq, runs["fb"][1][0])
    values.update(stage1_vss(freq, runs["vss"][1][0], values))
    values.update(stage2(freq, runs["fb"][1], runs["vss"][1], runs["gate"][1], runs["vssr"][1]))
    return values


def pass_tables(folder, prefix="pass_device"):
    """Pass device parameters from its deck's tables."""
    runs = {}
    for drive in ("gate", "drain"):
        freq, vectors = read_table(os.path.join(folder, f"{prefix}_{drive}.dat"), "frequency",
                                   complex=["drain", "gate"])
        runs[drive] = (freq, (vectors["drain"], vectors["gate"]))
    if not np.array_equal(runs["gate"][0], runs["drain"][0]):
        raise MeasureError(f"{prefix}_drain.dat: its sweep differs from {prefix}_gate.dat")
    return pass_device(runs["gate"][0], runs["gate"][1], runs["drain"][1])


def output_capacitor(folder, name="output_capacitor"):
    """Capacitance of the output capacitor from its deck's table."""
    freq, vectors = read_table(os.path.join(folder, f"{name}.dat"), "frequency",
                               complex=["plate"])
    return positive({"cout": capacitance(freq, vectors["plate"], f"{name}.dat")}, name)


def trim_step(offsets):
    """Rise of VDD - VSSR a trim code, from the amplifier's offset at each code.

    offsets maps codes to SENSE - VREF at the regulated point, which falls as
    the code raises VDD - VSSR. The step is the least-squares slope of the
    fall through code 0's offset.
    """
    if 0 not in offsets or len(offsets) < 2:
        raise MeasureError(f"trim step: offsets at codes {sorted(offsets)}, not code 0 and another")
    codes = [code for code in offsets if code != 0]
    fall = sum(code * (offsets[0] - offsets[code]) for code in codes)
    return positive({"step": fall / sum(code * code for code in codes)}, "trim step")


# Parameters that differ between the fast and the eco fits
MODE_PARAMETERS = ["vos", "a1", "c1", "c1v", "cc", "rz", "kv", "gm5", "gm6", "gds5", "gdsr", "cg",
                   "iq", "step"]

# Parameters of one block fit, shared by both modes (r1 is the fit's own scale)
SHARED_PARAMETERS = ["iop", "vds_op", "vdd_op", "gmp", "gdsp", "cgs", "cgd", "cds", "cout"]


def model_card(name, fast, eco, shared):
    """A .model card for the compiled model from the fitted parameter sets."""
    values = {key: shared[key] for key in SHARED_PARAMETERS}
    values["r1"] = R1
    for key in MODE_PARAMETERS:
        values[f"{key}_f"] = fast[key]
        values[f"{key}_e"] = eco[key]
    lines = [f".model {name} ground_regulator"]
    lines += [f"+ {key}={value:.9g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"
