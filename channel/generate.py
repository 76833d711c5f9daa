#!/usr/bin/env python3
"""Write the short and long package traces as coupled RLGC ladders."""

import argparse
from pathlib import Path

import numpy as np

# cross-section, per mm of trace
DELAY_PS_PER_MM = 6.5
DIFF_IMPEDANCE = 100.0
R_DC = 0.06
R_8GHZ = 1.84
TAN_DELTA = 0.02

# coupling coefficients, inductive and capacitive
PAIR_KL = 0.12
PAIR_KC = 0.10
NEIGHBOUR_KL = 0.04
NEIGHBOUR_KC = 0.035

# loss branch corners in Hz
SKIN_CORNERS = (1e9, 15e9)
DIELECTRIC_CORNERS = (1.5e9, 15e9)
FIT_BAND = (1e9, 20e9)

# The skin and dielectric branches sit on every second segment only, at twice
# the value. That keeps the long trace near 1000 unknowns for the lane's long
# transient, and the loss is still lumped far finer than a wavelength.
LOSS_STRIDE = 2

# length in mm and segment count
CHANNELS = {"short": (12.0, 10), "long": (40.0, 30)}

CONDUCTORS = ("a1p", "a1n", "vp", "vn", "a2p", "a2n")
PAIRS = (("a1p", "a1n"), ("vp", "vn"), ("a2p", "a2n"))
NEIGHBOURS = (("a1n", "vp"), ("vn", "a2p"))
PORTS = ("vp_in vn_in vp_out vn_out a1p_in a1n_in a1p_out a1n_out "
         "a2p_in a2n_in a2p_out a2n_out")


def coupling_matrix(pair_k, neighbour_k):
    """Unit-diagonal matrix with PAIR_K inside a pair and NEIGHBOUR_K across."""
    index = {name: i for i, name in enumerate(CONDUCTORS)}
    matrix = np.eye(len(CONDUCTORS))
    for group, k in ((PAIRS, pair_k), (NEIGHBOURS, neighbour_k)):
        for a, b in group:
            matrix[index[a], index[b]] = matrix[index[b], index[a]] = k
    return matrix


def maxwell_capacitance(c_self):
    """Maxwell matrix of lines whose interior self capacitance is C_SELF.

    Every line has the same capacitance to ground, so the two outer lines,
    which have one neighbour only, end up with a little less in total.
    """
    mutual = coupling_matrix(PAIR_KC, NEIGHBOUR_KC) - np.eye(len(CONDUCTORS))
    c_ground = c_self * (1.0 - PAIR_KC - NEIGHBOUR_KC)
    maxwell = -c_self * mutual
    np.fill_diagonal(maxwell, c_ground + c_self * mutual.sum(axis=1))
    return maxwell


def impedance_matrix(inductance, capacitance):
    """Characteristic impedance matrix (L C)^-1/2 L of a lossless line."""
    values, vectors = np.linalg.eig(inductance @ capacitance)
    inverse_root = vectors @ np.diag(values.real ** -0.5) @ np.linalg.inv(vectors)
    return (inverse_root @ inductance).real


def cross_section():
    """Per-mm L and C matrices scaled to the delay and differential impedance."""
    delay = DELAY_PS_PER_MM * 1e-12
    l_self = 50.0 * delay
    for _ in range(20):
        inductance = l_self * coupling_matrix(PAIR_KL, NEIGHBOUR_KL)
        capacitance = maxwell_capacitance(delay ** 2 / l_self)
        z = impedance_matrix(inductance, capacitance)
        vp, vn = CONDUCTORS.index("vp"), CONDUCTORS.index("vn")
        z_diff = z[vp, vp] + z[vn, vn] - 2.0 * z[vp, vn]
        l_self *= DIFF_IMPEDANCE / z_diff
    return inductance, capacitance, z[vp, vp], z_diff


def fit_skin(frequencies):
    """Parallel R-L cells in series whose resistance adds up to R_8GHZ*sqrt(f/8G)."""
    target = np.sqrt(R_DC ** 2 + R_8GHZ ** 2 * frequencies / 8e9) - R_DC
    x = frequencies[:, None] / np.array(SKIN_CORNERS)
    basis = x ** 2 / (1.0 + x ** 2)
    weight = 1.0 / (target + R_DC)
    resistances = np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)[0]
    if np.any(resistances <= 0):
        raise SystemExit(f"skin fit gave a non-positive cell: {resistances}")
    inductances = resistances / (2 * np.pi * np.array(SKIN_CORNERS))
    fitted = R_DC + basis @ resistances
    error = np.max(np.abs(fitted / (target + R_DC) - 1.0))
    return resistances, inductances, error


def fit_dielectric(frequencies, c_total):
    """Series R-C branches whose conductance follows 2 pi f C tan(delta)."""
    omega = 2 * np.pi * frequencies
    tau = 1.0 / (2 * np.pi * np.array(DIELECTRIC_CORNERS))
    target = omega * c_total * TAN_DELTA
    basis = omega[:, None] ** 2 * tau / (1.0 + (omega[:, None] * tau) ** 2)
    weight = 1.0 / target
    capacitances = np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)[0]
    if np.any(capacitances <= 0):
        raise SystemExit(f"dielectric fit gave a non-positive branch: {capacitances}")
    resistances = tau / capacitances
    error = np.max(np.abs(basis @ capacitances / target - 1.0))
    return resistances, capacitances, error


def node(line, index, segments):
    if index == 0:
        return f"{line}_in"
    if index == segments:
        return f"{line}_out"
    return f"{line}_{index}"


def ladder(name, length_mm, segments):
    if segments % LOSS_STRIDE:
        raise SystemExit(f"{name}: {segments} segments is not a multiple of {LOSS_STRIDE}")
    segment_mm = length_mm / segments
    inductance, capacitance, z_single, z_diff = cross_section()
    band = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 200)
    skin_r, skin_l, skin_error = fit_skin(band)
    c_self = capacitance[CONDUCTORS.index("vp"), CONDUCTORS.index("vp")]
    c_ground = c_self * (1.0 - PAIR_KC - NEIGHBOUR_KC)
    dielectric_r, dielectric_c, dielectric_error = fit_dielectric(band, c_self)
    l_self = inductance[0, 0]

    text = []
    count = {"R": 0, "L": 0, "C": 0, "K": 0}

    def add(kind, entry):
        count[kind] += 1
        text.append(entry)

    # series branch of each segment, loss on every second one
    for k in range(segments):
        text.append(f"* segment {k + 1}")
        lossy = (k + 1) % LOSS_STRIDE == 0
        for line in CONDUCTORS:
            a, b = node(line, k, segments), node(line, k + 1, segments)
            tag = f"{line}_{k + 1}"
            if not lossy:
                add("L", f"L_{tag} {a} {b} {l_self * segment_mm:.6g}")
                continue
            add("L", f"L_{tag} {a} {tag}l {l_self * segment_mm:.6g}")
            scale = LOSS_STRIDE * segment_mm
            add("R", f"Rdc_{tag} {tag}l {tag}r {R_DC * scale:.6g}")
            previous = f"{tag}r"
            for i, (r, l) in enumerate(zip(skin_r, skin_l)):
                following = b if i == len(skin_r) - 1 else f"{tag}s{i + 1}"
                add("R", f"Rsk{i + 1}_{tag} {previous} {following} {r * scale:.6g}")
                add("L", f"Lsk{i + 1}_{tag} {previous} {following} {l * scale:.6g}")
                previous = following
        for group, k_l in ((PAIRS, PAIR_KL), (NEIGHBOURS, NEIGHBOUR_KL)):
            for p, q in group:
                add("K", f"K_{p}_{q}_{k + 1} L_{p}_{k + 1} L_{q}_{k + 1} {k_l:.6g}")

    # shunt branches, half weight at both ends, dielectric loss between the lossy segments
    for k in range(segments + 1):
        weight = segment_mm * (0.5 if k in (0, segments) else 1.0)
        lossy = k % LOSS_STRIDE == LOSS_STRIDE - 1
        text.append(f"* node {k}")
        for line in CONDUCTORS:
            n = node(line, k, segments)
            tag = f"{line}_{k}"
            add("C", f"C_{tag} {n} 0 {c_ground * weight:.6g}")
            if not lossy:
                continue
            for i, (r, cap) in enumerate(zip(dielectric_r, dielectric_c)):
                scale = LOSS_STRIDE * segment_mm
                add("R", f"Rdl{i + 1}_{tag} {n} {tag}d{i + 1} {r / scale:.6g}")
                add("C", f"Cdl{i + 1}_{tag} {tag}d{i + 1} 0 {cap * scale:.6g}")
        for group, k_c in ((PAIRS, PAIR_KC), (NEIGHBOURS, NEIGHBOUR_KC)):
            for p, q in group:
                add("C", f"Cm_{p}_{q}_{k} {node(p, k, segments)} {node(q, k, segments)} "
                         f"{k_c * c_self * weight:.6g}")

    total = sum(count.values())
    header = [
        "* Generated by channel/generate.py. Do not edit: change the generator and run it again.",
        f"* {name} package trace, {length_mm:g} mm in {segments} segments of {segment_mm:.4g} mm,"
        f" six coupled lines (a1p a1n vp vn a2p a2n)",
        f"* per mm: L {l_self * 1e9:.4g} nH, C {c_self * 1e12:.4g} pF, delay {DELAY_PS_PER_MM:g} ps,"
        f" Rdc {R_DC:g} ohm, R(8 GHz) {R_8GHZ:g} ohm, tan(delta) {TAN_DELTA:g}",
        f"* victim impedance: {z_single:.1f} ohm single-ended, {z_diff:.1f} ohm differential",
        f"* coupling kL/kC: pair {PAIR_KL:g}/{PAIR_KC:g}, neighbouring pairs {NEIGHBOUR_KL:g}/{NEIGHBOUR_KC:g}",
        f"* fit error from {FIT_BAND[0] / 1e9:g} to {FIT_BAND[1] / 1e9:g} GHz:"
        f" skin {100 * skin_error:.1f} %, dielectric {100 * dielectric_error:.1f} %",
        f"* elements: {total} ({count['R']} R, {count['L']} L, {count['C']} C, {count['K']} K)",
        "",
        "* Lines two or more apart are left uncoupled on purpose. Without this option",
        "* ngspice prints a note about the missing K for every segment.",
        ".options indverbosity=1",
        "",
        f".subckt channel_{name} {PORTS}",
    ]
    return "\n".join(header + text + [f".ends channel_{name}", ""]), total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent),
                        help="folder for channel_short.sp and channel_long.sp")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (length, segments) in CHANNELS.items():
        text, total = ladder(name, length, segments)
        (out / f"channel_{name}.sp").write_text(text)
        print(f"channel_{name}.sp: {length:g} mm, {total} elements")


if __name__ == "__main__":
    main()
