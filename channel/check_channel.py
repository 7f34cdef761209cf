#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_channel.py  Loss, crosstalk and pulse check of chan6mm
# ----------------------------------------------------------------------------

import argparse
import pathlib
import shutil
import subprocess
import sys
import tempfile
import time

import numpy as np

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "chan6mm.sp"
PADS    = ROOT / "channel" / "pads.sp"

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

CHECK_FREQ          = 12.5e9
S21_TARGET_DB       = -3.0
S21_TOLERANCE_DB    = 0.3
FEXT_TARGET_DB      = -25.0
FEXT_TOLERANCE_DB   = 3.0
FEXT_SYMMETRY_DB    = 0.1
PEAK_TOLERANCE      = 0.01      # of the transient peak
RMS_TOLERANCE       = 0.005     # of the transient peak
ARRIVAL_TOLERANCE   = 1e-12
PAD_CAP             = 120e-15
PAD_CAP_SCALE       = 1.15
PAD_TOLERANCE       = 0.01

# ----------------------------------------------------------------------------
# Stimulus and analyses
# ----------------------------------------------------------------------------

PORT_R      = 50.0
AC_STEP     = 250e6             # sets the 4 ns period of the inverse FFT
AC_STOP     = 200e9
TRAN_STEP   = 0.5e-12
TRAN_STOP   = 2e-9
PULSE_START = 20e-12
PULSE_EDGE  = 10e-12
PULSE_WIDTH = 40e-12            # between the 50 % points
PLOT_STOP   = 40e9

END_MARKER  = "CHECK_ANALYSIS_END"
LOG_FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "fatal")


class MeasurementError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Measurement functions
# ----------------------------------------------------------------------------

def db(value):
    # Crosstalk is exactly zero at 0 Hz, which reads as -inf dB.
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def db_at(freq, response, target):
    """|response| in dB at target, linear in dB between the two nearest points."""
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency axis is not increasing")
    if not freq[0] <= target <= freq[-1]:
        raise MeasurementError(f"{target:g} Hz is outside the sweep")
    return float(np.interp(target, freq, db(response)))


def worst_fext(first_db, second_db):
    return max(first_db, second_db)


def pulse_samples(time_axis, start=PULSE_START, edge=PULSE_EDGE, width=PULSE_WIDTH):
    """Unit trapezoid whose 50 % points are width apart."""
    corners = [start, start + edge, start + width, start + width + edge]
    return np.interp(time_axis, corners, [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def predicted_response(freq, transfer, step, source):
    """Output of a linear system with transfer(freq) for a sampled source.

    freq must start at 0 Hz with a uniform step, which fixes the period of the
    inverse FFT. Bins above the last frequency are zero. irfft supplies the
    Hermitian half, so the result is real.
    """
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.size < 2 or freq[0] != 0.0:
        raise MeasurementError("transfer must start at 0 Hz")
    spacing = freq[1] - freq[0]
    if not np.allclose(np.diff(freq), spacing, rtol=1e-9, atol=0):
        raise MeasurementError("transfer is not on a uniform grid")

    count = int(round(1 / (spacing * step)))
    if abs(count * step * spacing - 1) > 1e-9:
        raise MeasurementError("time step does not divide the FFT period")
    if len(source) != count:
        raise MeasurementError(f"source has {len(source)} samples, the period needs {count}")
    if freq.size > count // 2 + 1:
        raise MeasurementError("time step too coarse for the sweep")

    # The 0 Hz point is the DC solution itself, so no extrapolation is needed.
    spectrum = np.fft.rfft(source)
    extended = np.zeros_like(spectrum)
    extended[:freq.size] = transfer
    return np.fft.irfft(spectrum * extended, n=count)


def arrival(response, step):
    """Time of the first rise through half of the peak, interpolated."""
    response = np.asarray(response, dtype=float)
    half = 0.5 * np.max(response)
    if not half > 0 or response[0] >= half:
        raise MeasurementError("pulse response has no rising half-peak crossing")
    index = int(np.argmax(response >= half))
    before, after = response[index - 1], response[index]
    return (index - 1 + (half - before) / (after - before)) * step


def compare_pulses(reference, prediction, step):
    """Agreement of two pulse responses on the same time grid."""
    reference = np.asarray(reference, dtype=float)
    prediction = np.asarray(prediction, dtype=float)
    if reference.shape != prediction.shape or reference.size == 0:
        raise MeasurementError("pulse responses differ in length")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise MeasurementError("transient pulse response is flat")
    return {
        "peak_error":      (np.max(prediction) - np.max(reference)) / peak,
        "rms_error":       np.sqrt(np.mean((prediction - reference) ** 2)) / peak,
        "arrival_error":   arrival(prediction, step) - arrival(reference, step),
    }


# ----------------------------------------------------------------------------
# ngspice runs and output parsing
# ----------------------------------------------------------------------------

def read_wrdata(path, names, complex_data):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path.name} holds no data")

    width = 2 if complex_data else 1
    expected = [lines[0].split()[0]] + [name for name in names for _ in range(width)]
    header = lines[0].split()
    if header != expected:
        raise MeasurementError(f"{path.name} header {header} is not {expected}")

    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path.name} has an unparsable line: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(expected) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path.name} has ragged or non-finite rows")

    columns = {"scale": table[:, 0]}
    for index, name in enumerate(names):
        first = 1 + width * index
        if complex_data:
            columns[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            columns[name] = table[:, first]
    return columns


def check_log(text):
    """Raise unless the log shows a whole run."""
    if END_MARKER not in text:
        raise MeasurementError("ngspice did not reach the end of the analysis")
    for line in text.splitlines():
        lowered = line.lower()
        for word in LOG_FAILURES:
            if word in lowered:
                raise MeasurementError(f"ngspice reported: {line.strip()}")


def log_value(text, label):
    """Number that ngspice printed as 'label = number'."""
    for line in text.splitlines():
        head, sign, tail = line.partition("=")
        if sign and head.strip() == label:
            try:
                return float(tail.split()[0])
            except (IndexError, ValueError):
                break
    raise MeasurementError(f"no number for '{label}' in the ngspice log")


def run_ngspice(workdir, name, deck):
    """Run one deck in workdir and return its log and wall time."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise MeasurementError("ngspice is not on PATH")
    workdir = pathlib.Path(workdir)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    (workdir / f"{name}.sp").write_text(deck)

    started = time.perf_counter()
    result = subprocess.run([executable, "-b", f"{name}.sp"], cwd=workdir,
                            capture_output=True, text=True)
    elapsed = time.perf_counter() - started
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {name}.sp")
    check_log(log)
    return log, elapsed


def terminations(suffix, driven):
    """Source on the driven near-end port, 50 ohm on all others."""
    lines = []
    for conductor in ("a", "v", "b"):
        near = f"{conductor}n{suffix}"
        if conductor == driven:
            lines.append(f"V{conductor}{suffix} s{conductor}{suffix} 0 dc 0 ac 1")
            lines.append(f"Rs{conductor}{suffix} s{conductor}{suffix} {near} {PORT_R:g}")
        else:
            lines.append(f"Rn{conductor}{suffix} {near} 0 {PORT_R:g}")
        lines.append(f"Rf{conductor}{suffix} {conductor}f{suffix} 0 {PORT_R:g}")
    ports = " ".join(f"{conductor}{end}{suffix}" for end in "nf" for conductor in "avb")
    lines.append(f"X{suffix} {ports} chan6mm")
    return lines


def ac_deck():
    points = int(round(AC_STOP / AC_STEP)) + 1
    lines = ["* chan6mm victim loss and far-end crosstalk", f".include {CHANNEL}", ""]
    for suffix, driven in (("1", "v"), ("2", "a"), ("3", "b")):
        lines += terminations(suffix, driven) + [""]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {points} 0 {AC_STOP:g}",
        "let victim = v(vf1)",
        "let from_a = v(vf2)",
        "let from_b = v(vf3)",
        "wrdata ac.txt victim from_a from_b",
        f"echo {END_MARKER}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tran_deck():
    corners = [0, PULSE_START, PULSE_START + PULSE_EDGE, PULSE_START + PULSE_WIDTH,
               PULSE_START + PULSE_WIDTH + PULSE_EDGE]
    values = [0, 0, 1, 1, 0]
    pwl = " ".join(f"{t:g} {v:g}" for t, v in zip(corners, values))
    lines = [
        "* chan6mm victim pulse response",
        f".include {CHANNEL}",
        "",
        f"Vv sv 0 pwl({pwl})",
        f"Rsv sv vn {PORT_R:g}",
        f"Rna an 0 {PORT_R:g}",
        f"Rnb bn 0 {PORT_R:g}",
        f"Rfa af 0 {PORT_R:g}",
        f"Rfv vf 0 {PORT_R:g}",
        f"Rfb bf 0 {PORT_R:g}",
        "X1 an vn bn af vf bf chan6mm",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}",
        "let far = v(vf)",
        "wrdata tran.txt far",
        "rusage time tranpoints",
        f"echo {END_MARKER}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pad_deck():
    lines = [
        "* chanpad capacitance at a raised cap_scale",
        f".include {PADS}",
        f".param cap_scale={PAD_CAP_SCALE:g}",
        "",
        "Vp sp 0 dc 0 ac 1",
        "X1 sp chanpad",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin 3 0 {CHECK_FREQ:g}",
        "let admittance = -i(vp)",
        "wrdata pad.txt admittance",
        f"echo {END_MARKER}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def measure(workdir):
    figures, traces = {}, {}

    # Loss and crosstalk
    run_ngspice(workdir, "ac", ac_deck())
    ac = read_wrdata(workdir / "ac.txt", ["victim", "from_a", "from_b"], complex_data=True)
    freq = ac["scale"]
    points = int(round(AC_STOP / AC_STEP)) + 1
    if freq.size != points or abs(freq[-1] - AC_STOP) > 1:
        raise MeasurementError(f"ac sweep has {freq.size} points up to {freq[-1]:g} Hz")

    # Voltages are per volt of open-circuit source, so S21 is twice the far-end voltage.
    s21, fext_a, fext_b = (2 * ac[name] for name in ("victim", "from_a", "from_b"))
    figures["s21_dc_db"] = float(db(s21[0]))
    figures["s21_victim_db"] = db_at(freq, s21, CHECK_FREQ)
    figures["fext_a_db"] = db_at(freq, fext_a, CHECK_FREQ)
    figures["fext_b_db"] = db_at(freq, fext_b, CHECK_FREQ)
    figures["fext_worst_db"] = worst_fext(figures["fext_a_db"], figures["fext_b_db"])
    figures["fext_asymmetry_db"] = abs(figures["fext_a_db"] - figures["fext_b_db"])
    traces["freq"], traces["s21"], traces["fext_a"], traces["fext_b"] = freq, s21, fext_a, fext_b

    # Pulse response
    log, elapsed = run_ngspice(workdir, "tran", tran_deck())
    tran = read_wrdata(workdir / "tran.txt", ["far"], complex_data=False)
    if tran["scale"][-1] < TRAN_STOP * (1 - 1e-6):
        raise MeasurementError(f"transient stopped at {tran['scale'][-1]:g} s")
    figures["tran_wall_s"] = elapsed
    figures["tran_analysis_s"] = log_value(log, "Total analysis time (seconds)")
    figures["tran_points"] = int(log_value(log, "Transient timepoints"))

    period = 1 / AC_STEP
    count = int(round(period / TRAN_STEP))
    grid = np.arange(count) * TRAN_STEP
    prediction = predicted_response(freq, ac["victim"], TRAN_STEP, pulse_samples(grid))
    window = grid <= TRAN_STOP
    transient = np.interp(grid[window], tran["scale"], tran["far"])
    agreement = compare_pulses(transient, prediction[window], TRAN_STEP)
    figures["pulse_peak_tran_v"] = float(np.max(transient))
    figures["pulse_peak_ifft_v"] = float(np.max(prediction[window]))
    figures["pulse_arrival_tran_ps"] = arrival(transient, TRAN_STEP) * 1e12
    figures["pulse_peak_error_pct"] = 100 * agreement["peak_error"]
    figures["pulse_rms_error_pct"] = 100 * agreement["rms_error"]
    figures["pulse_arrival_error_ps"] = agreement["arrival_error"] * 1e12
    traces["time"], traces["transient"] = grid[window], transient
    traces["prediction"] = prediction[window]

    # Pad load
    run_ngspice(workdir, "pad", pad_deck())
    pad = read_wrdata(workdir / "pad.txt", ["admittance"], complex_data=True)
    if abs(pad["scale"][-1] - CHECK_FREQ) > 1:
        raise MeasurementError(f"pad sweep ends at {pad['scale'][-1]:g} Hz")
    omega = 2 * np.pi * CHECK_FREQ
    figures["pad_cap_ff"] = float(pad["admittance"][-1].imag / omega * 1e15)
    return figures, traces


def failures(figures):
    found = []

    def within(name, centre, tolerance):
        if not abs(figures[name] - centre) <= tolerance:
            found.append(f"{name} = {figures[name]:.4g}, limit {centre:g} +- {tolerance:g}")

    within("s21_victim_db", S21_TARGET_DB, S21_TOLERANCE_DB)
    within("fext_a_db", FEXT_TARGET_DB, FEXT_TOLERANCE_DB)
    within("fext_b_db", FEXT_TARGET_DB, FEXT_TOLERANCE_DB)
    within("fext_asymmetry_db", 0.0, FEXT_SYMMETRY_DB)
    within("pulse_peak_error_pct", 0.0, 100 * PEAK_TOLERANCE)
    within("pulse_rms_error_pct", 0.0, 100 * RMS_TOLERANCE)
    within("pulse_arrival_error_ps", 0.0, ARRIVAL_TOLERANCE * 1e12)
    within("pad_cap_ff", PAD_CAP * PAD_CAP_SCALE * 1e15,
           PAD_TOLERANCE * PAD_CAP * PAD_CAP_SCALE * 1e15)
    return found


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot(traces, directory):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)

    band = traces["freq"] <= PLOT_STOP
    freq_ghz = traces["freq"][band] / 1e9
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(freq_ghz, db(traces["s21"][band]), label="victim |S21|")
    axes.plot(freq_ghz, db(traces["fext_a"][band]), label="FEXT from aggressor A")
    axes.plot(freq_ghz, db(traces["fext_b"][band]), "--", label="FEXT from aggressor B")
    axes.axvline(CHECK_FREQ / 1e9, color="grey", linewidth=0.8)
    axes.set_xlim(0, PLOT_STOP / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Magnitude (dB)")
    axes.set_title("chan6mm, 50 ohm on every port (ngspice .ac)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(directory / "channel_loss.png")
    plt.close(figure)

    shown = traces["time"] <= 0.4e-9
    time_ps = traces["time"][shown] * 1e12
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(time_ps, traces["transient"][shown], label="ngspice transient")
    axes.plot(time_ps, traces["prediction"][shown], "--", label="inverse FFT of .ac S21")
    axes.plot(time_ps, pulse_samples(traces["time"][shown]) / 2, ":",
              label="source pulse into 50 ohm")
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("Victim far-end voltage (V)")
    axes.set_title("chan6mm pulse response, 40 ps pulse with 10 ps edges")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(directory / "channel_pulse.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Check chan6mm against its targets.")
    parser.add_argument("--plot", metavar="DIR", type=pathlib.Path,
                        help="write channel_loss.png and channel_pulse.png into DIR")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="chan6mm_check_") as workdir:
        try:
            figures, traces = measure(pathlib.Path(workdir))
        except MeasurementError as error:
            print(f"error = {error}")
            return 2

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    if args.plot:
        plot(traces, args.plot)

    found = failures(figures)
    for line in found:
        print(f"FAIL {line}")
    print(f"result = {'fail' if found else 'pass'}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
