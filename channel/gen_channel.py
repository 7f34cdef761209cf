#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_channel.py  Coupled 6 mm substrate channel generator
# ----------------------------------------------------------------------------

import argparse
import pathlib

import numpy as np

# ----------------------------------------------------------------------------
# Line description
# ----------------------------------------------------------------------------

LENGTH_MM       = 6.0
SEGMENTS        = 20
Z0              = 50.0          # ohm, self impedance at TARGET_FREQ
DELAY_PER_MM    = 6.5e-12       # s/mm, at TARGET_FREQ
R_DC_PER_MM     = 0.5           # ohm/mm
SKIN_ONSET      = 120e6         # Hz, R(f) = Rdc * sqrt(1 + f / onset)
SKIN_CORNERS    = (0.16e9, 2.0e9, 25e9)
SKIN_FIT_BAND   = (0.1e9, 50e9)
LOSS_TANGENT    = 0.02
DEBYE_CORNER    = 20e9          # Hz
COUPLING_C      = 0.08          # Cm / C11 between neighbours
FAR_COUPLING_L  = 0.04          # K between the two aggressors

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

TARGET_FREQ     = 12.5e9
TARGET_S21_DB   = -3.0
TARGET_FEXT_DB  = -25.0
PORT_R          = 50.0

CONDUCTORS = ("a", "v", "b")
NEIGHBOURS = ((0, 1), (1, 2))

OUTPUT = pathlib.Path(__file__).resolve().parent / "chan6mm.sp"

# ----------------------------------------------------------------------------
# Element values
# ----------------------------------------------------------------------------

def skin_sections(scale):
    """Resistances (ohm/mm) of the R||L sections for the sqrt(f) rise."""
    freq = np.logspace(np.log10(SKIN_FIT_BAND[0]), np.log10(SKIN_FIT_BAND[1]), 200)
    target = R_DC_PER_MM * np.sqrt(1 + freq / SKIN_ONSET)
    basis = np.array([(freq / fc) ** 2 / (1 + (freq / fc) ** 2) for fc in SKIN_CORNERS]).T

    # Relative weighting keeps the low band from being ignored.
    weight = 1 / target
    resistance, *_ = np.linalg.lstsq(basis * weight[:, None], (target - R_DC_PER_MM) * weight,
                                     rcond=None)
    if np.any(resistance <= 0):
        raise SystemExit("skin fit gave a non-positive section resistance")
    return scale * resistance


def line_values(skin_scale, coupling_l):
    """Element values of one segment, in SI units."""
    segment_mm = LENGTH_MM / SEGMENTS
    omega = 2 * np.pi * TARGET_FREQ

    # Debye branch sized for G = w C tan(delta) at the target frequency
    c_total = DELAY_PER_MM / Z0
    tau = 1 / (2 * np.pi * DEBYE_CORNER)
    g_target = omega * c_total * LOSS_TANGENT
    c_debye = g_target * (1 + (omega * tau) ** 2) / (omega ** 2 * tau)
    c_debye_at_target = c_debye / (1 + (omega * tau) ** 2)

    skin_r = skin_sections(skin_scale)
    skin_l = skin_r / (2 * np.pi * np.array(SKIN_CORNERS))
    l_internal = np.sum(skin_r ** 2 * skin_l / (skin_r ** 2 + (omega * skin_l) ** 2))

    # Impedance and delay hold at the target frequency, where the skin sections
    # still add internal inductance and the Debye branch adds capacitance.
    l_external = Z0 * DELAY_PER_MM - l_internal
    c_static = c_total - c_debye_at_target
    c_mutual = COUPLING_C * c_total

    # Every conductor keeps the same C11, so the victim's ground share is smaller.
    neighbour_count = np.array([1, 2, 1])
    return {
        "segments": SEGMENTS,
        "r_dc":     R_DC_PER_MM * segment_mm,
        "l":        l_external * segment_mm,
        "k":        coupling_l,
        "k_far":    FAR_COUPLING_L,
        "skin_r":   skin_r * segment_mm,
        "skin_l":   skin_l * segment_mm,
        "c_ground": (c_static - neighbour_count * c_mutual) * segment_mm,
        "c_mutual": c_mutual * segment_mm,
        "c_debye":  c_debye * segment_mm,
        "r_debye":  tau / (c_debye * segment_mm),
    }


# ----------------------------------------------------------------------------
# Nodal analysis of the ladder
# ----------------------------------------------------------------------------

def port_matrices(values, freq, refine=1):
    """Near-end and far-end S-parameters [port j, driven i], PORT_R everywhere."""
    omega = 2 * np.pi * freq
    ident = np.eye(3)
    adjacency = np.zeros((3, 3))
    for i, j in NEIGHBOURS:
        adjacency[i, j] = adjacency[j, i] = 1
    laplacian = np.diag(adjacency.sum(axis=1)) - adjacency

    # A refined ladder splits every segment into equal parts.
    ratio = 1 / refine
    segments = values["segments"] * refine
    skin = np.sum(values["skin_r"] * 1j * omega * values["skin_l"]
                  / (values["skin_r"] + 1j * omega * values["skin_l"]))
    z_self = values["r_dc"] + 1j * omega * values["l"] + skin
    coupling = values["k"] * adjacency
    coupling[0, 2] = coupling[2, 0] = values["k_far"]
    z = ratio * (z_self * ident + 1j * omega * values["l"] * coupling)
    c_debye, r_debye = values["c_debye"], values["r_debye"]
    debye = 1j * omega * c_debye / (1 + 1j * omega * r_debye * c_debye)
    y = ratio * (np.diag(1j * omega * values["c_ground"] + debye)
                 + 1j * omega * values["c_mutual"] * laplacian)

    half = y / 2
    section = np.block([[ident + z @ half, z],
                        [y + half @ z @ half, ident + half @ z]])
    chain = np.linalg.matrix_power(section, segments)
    a, b = chain[:3, :3], chain[:3, 3:]
    c, d = chain[3:, :3], chain[3:, 3:]

    # Vs = V1 + R I1 with V2 = R I2 at the far end
    far_current = np.linalg.inv(a * PORT_R + b + PORT_R * (c * PORT_R + d))
    near_voltage = (a * PORT_R + b) @ far_current
    return 2 * near_voltage - ident, 2 * PORT_R * far_current


def figures(values, freq=TARGET_FREQ, refine=1):
    _, s = port_matrices(values, freq, refine)
    db = 20 * np.log10(np.abs(s))
    return db[1, 1], db[1, 0], db[1, 2]


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def calibrate():
    skin_scale, coupling_l = 1.0, COUPLING_C + 0.05
    for _ in range(30):
        s21, fext, _ = figures(line_values(skin_scale, coupling_l))
        if abs(s21 - TARGET_S21_DB) < 1e-4 and abs(fext - TARGET_FEXT_DB) < 1e-4:
            return skin_scale, coupling_l

        # Loss in dB is close to linear in the skin scale, FEXT in k.
        step = 1e-3
        s21_up, _, _ = figures(line_values(skin_scale * (1 + step), coupling_l))
        _, fext_up, _ = figures(line_values(skin_scale, coupling_l + step))
        skin_scale *= 1 + step * (TARGET_S21_DB - s21) / (s21_up - s21)
        coupling_l += step * (TARGET_FEXT_DB - fext) / (fext_up - fext)
    raise SystemExit("calibration did not converge")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def node(conductor, index):
    if index == 0:
        return f"{conductor}_near"
    if index == SEGMENTS:
        return f"{conductor}_far"
    return f"{conductor}{index}"


def card(name, *fields):
    """One element line with the columns aligned."""
    nodes, value = fields[:-1], fields[-1]
    return f"{name:<10s} " + " ".join(f"{n:<8s}" for n in nodes) + f" {value}"


def netlist(values, parameters, analysis):
    lines = [
        "* Generated by channel/gen_channel.py. Do not edit by hand, rerun the generator.",
        "* ----------------------------------------------------------------------------",
        "* chan6mm.sp  Coupled 6 mm substrate channel ladder",
        "* ----------------------------------------------------------------------------",
        "*",
    ]
    lines += ["* Line parameters"]
    lines += [f"*   {label:<30s}{text}" for label, text in parameters]
    lines += ["*", "* Nodal analysis of this ladder, 50 ohm on every port"]
    lines += [f"*   {label:<30s}{text}" for label, text in analysis]
    lines += ["", ".subckt chan6mm a_near v_near b_near a_far v_far b_far", ""]

    count = 0
    skin_count = len(SKIN_CORNERS)
    for segment in range(1, SEGMENTS + 1):
        lines.append(f"* segment {segment}")
        for conductor in CONDUCTORS:
            tag = f"{conductor}{segment}"
            chain = [node(conductor, segment - 1), f"{tag}r", f"{tag}l"]
            chain += [f"{tag}s{k}" for k in range(1, skin_count)] + [node(conductor, segment)]
            lines.append(card(f"Rdc_{tag}", chain[0], chain[1], f"{values['r_dc']:.6e}"))
            lines.append(card(f"L_{tag}", chain[1], chain[2], f"{values['l']:.6e}"))
            for k in range(skin_count):
                left, right = chain[2 + k], chain[3 + k]
                lines.append(card(f"Rsk{k + 1}_{tag}", left, right, f"{values['skin_r'][k]:.6e}"))
                lines.append(card(f"Lsk{k + 1}_{tag}", left, right, f"{values['skin_l'][k]:.6e}"))
            count += 2 + 2 * skin_count
        for i, j in NEIGHBOURS:
            first, second = CONDUCTORS[i], CONDUCTORS[j]
            lines.append(card(f"K_{first}{second}{segment}", f"L_{first}{segment}",
                              f"L_{second}{segment}", f"{values['k']:.6f}"))

        # The far pair is coupled too, so ngspice sees a complete K set.
        lines.append(card(f"K_ab{segment}", f"L_a{segment}", f"L_b{segment}",
                          f"{values['k_far']:.6f}"))
        count += len(NEIGHBOURS) + 1
        lines.append("")

    # Shunt branches, halved at both ends of the ladder
    for index in range(SEGMENTS + 1):
        share = 0.5 if index in (0, SEGMENTS) else 1.0
        lines.append(f"* shunt {index}")
        for position, conductor in enumerate(CONDUCTORS):
            here = node(conductor, index)
            lines.append(card(f"Cg_{conductor}{index}", here, "0",
                              f"{share * values['c_ground'][position]:.6e}"))
            lines.append(card(f"Rd_{conductor}{index}", here, f"{conductor}{index}d",
                              f"{values['r_debye'] / share:.6e}"))
            lines.append(card(f"Cd_{conductor}{index}", f"{conductor}{index}d", "0",
                              f"{share * values['c_debye']:.6e}"))
            count += 3
        for i, j in NEIGHBOURS:
            first, second = CONDUCTORS[i], CONDUCTORS[j]
            lines.append(card(f"Cm_{first}{second}{index}", node(first, index), node(second, index),
                              f"{share * values['c_mutual']:.6e}"))
            count += 1
        lines.append("")

    lines += [".ends chan6mm", ""]
    return "\n".join(lines), count


def main():
    parser = argparse.ArgumentParser(description="Write the chan6mm ladder netlist.")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args()

    skin_scale, coupling_l = calibrate()
    values = line_values(skin_scale, coupling_l)
    s21, fext_a, fext_b = figures(values)

    # Ladder error against a ten times finer ladder up to 40 GHz
    sweep = np.linspace(0.25e9, 40e9, 160)
    coarse = np.array([figures(values, f) for f in sweep])
    fine = np.array([figures(values, f, 10) for f in sweep])
    ladder_error = np.abs(coarse - fine).max(axis=0)

    # Phase delay and return loss of the victim
    victim = [port_matrices(values, f) for f in sweep]
    phase = np.unwrap([np.angle(far[1, 1]) for _, far in victim])
    delay = -np.interp(TARGET_FREQ, sweep, phase) / (2 * np.pi * TARGET_FREQ)
    return_loss = max(20 * np.log10(abs(near[1, 1])) for near, _ in victim)

    segment_mm = LENGTH_MM / SEGMENTS
    static_c11 = (values["c_ground"][0] + values["c_mutual"]) / segment_mm
    parameters = [
        ("length",                  f"{LENGTH_MM:g} mm in {SEGMENTS} pi segments"),
        ("external L, static C11",  f"{values['l'] / segment_mm * 1e12:.1f} pH/mm, "
                                    f"{static_c11 * 1e15:.1f} fF/mm"),
        ("dc resistance",           f"{R_DC_PER_MM:g} ohm/mm"),
        ("skin section corners",    ", ".join(f"{f / 1e9:g}" for f in SKIN_CORNERS) + " GHz"),
        ("loss tangent",            f"{LOSS_TANGENT:g}, Debye corner {DEBYE_CORNER / 1e9:g} GHz"),
        ("coupling kC, kL, far kL", f"{COUPLING_C:.3f}, {coupling_l:.4f}, {FAR_COUPLING_L:.3f}"),
    ]
    analysis = [
        ("victim S21 at 12.5 GHz",  f"{s21:.3f} dB"),
        ("FEXT a, b at 12.5 GHz",   f"{fext_a:.3f} dB, {fext_b:.3f} dB"),
        ("phase delay at 12.5 GHz", f"{delay * 1e12 / LENGTH_MM:.2f} ps/mm"),
        ("victim S11 worst to 40 GHz", f"{return_loss:.1f} dB"),
        ("ladder error to 40 GHz",  f"{ladder_error[0]:.3f} dB S21, {ladder_error[1]:.3f} dB FEXT"),
    ]
    text, count = netlist(values, parameters, analysis)
    args.output.write_text(text)
    print(f"wrote {args.output} with {count} elements")
    for label, value in parameters + analysis:
        print(f"{label:<30s}{value}")


if __name__ == "__main__":
    main()
