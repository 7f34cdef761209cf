# ----------------------------------------------------------------------------
# lane.py  Transistor lane bench: PRBS7 through pads and channel
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import resource
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import drivercal          # noqa: E402
import lanemeas as meas  # noqa: E402
import reference as refnet  # noqa: E402
import smooth            # noqa: E402
import spicerun          # noqa: E402

ROOT = pathlib.Path.cwd()

# ----------------------------------------------------------------------------
# Lane settings
# ----------------------------------------------------------------------------

WORD_BITS       = 16
PROBE_WORDS     = 3          # words in the placement transient
WORDS           = 10         # words in the lane transient
SKIP_WORDS      = 1          # words sent while the lane settles, not compared
MAX_STEP_PS     = 1.5        # at 2 ps the ff_cold lane transient stopped (design failure note 4.22)
MAX_LATENCY     = 96         # bits searched for the lane's latency
START_PS        = 400        # first transmit phase
EDGE_PS         = 12         # bench edges, as the linear ramps they stand in for
MODEL_LANE      = 0          # the model lane that the slice is
IBIAS_A         = 50e-6      # bench bias current, each die
SHUNT_OHM       = 3e8        # every node to ground, for the operating point
CLOCK_SWING     = 0.20       # bench CML clock, each side, about its mid level
CLOCK_MID       = 0.50
TX_CLOCK_UI     = 1.225      # I clock rising crossing after phe0 starts to rise, in UI
RX_PHASE_UI     = 0.125      # receive phase rising edge after the sampling edge, in UI

INCLUDES = ["spice/wires.sp", "spice/transmitter.sp", "spice/clocktx.sp", "spice/cmlsamp.sp",
            "spice/receiver.sp", "spice/clockpath.sp", "spice/slice.sp",
            "channel/chan6mm.sp", "channel/pads.sp", "build/kit/stdcells.sp"]

DRIVER = "INVx4_ASAP7_75t_R"

# supply meters of the receive clock path's blocks (spice/clockpath.sp)
CLOCK_METERS = {"clock_receiver": "i(v.xslice.xckpath.vmrx)",
                "clock_distribution": "i(v.xslice.xckpath.vmdist)",
                "clock_deskew": "i(v.xslice.xckpath.vmdsk)",
                "clock_bias": "i(v.xslice.xckpath.vmbias)"}
THERM_LINES = 63
LOAD = "INVx1_ASAP7_75t_R"
SAMPLERS = 2             # on the reference in this deck


class LaneError(Exception):
    """The lane run cannot give a figure."""


def stage(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


@dataclass
class Setting:
    code:        int
    shifts:      tuple
    model_width: float    # model eye width of lane 0 at the same shifts
    source:      str
    vref:        float    # decision level, the measured mid-swing at the receive pad
    model_phase: float = None   # model's clock crossing at the pins less the data's, ps
    compared:    bool = True    # the model's width and phase belong to the lane's bits
    driver_code:  int = None    # driver impedance code of the model's calibration
    driver_low_v: float = None  # receive low level at that code
    aggressor_tau: float = None  # aggressors' tanh edge, the model channel bench's, s


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner():
    names = ["HEADER", "NETLIST", "DIR", "VDD", "RATE_GBPS", "AGGRESSOR_UI", "CORNER"]
    values = {}
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name}")
        if value is None or value == "":
            raise LaneError(f"SIGNOFF_{name} is not set; run the lane through signoff")
        values[name.lower()] = value
    for name in ("vdd", "rate_gbps", "aggressor_ui"):
        values[name] = float(values[name])
    values["ui"] = 1e-9 / values["rate_gbps"]
    for path in (values["header"], values["netlist"]):
        if not os.path.isfile(path):
            raise LaneError(f"{path}: no such file")
    return values


# ----------------------------------------------------------------------------
# Code and aggressors from the model
# ----------------------------------------------------------------------------

def setting_from_model(result):
    """Check the model's lane result and take lane 0's code, trained with no
    offset, the aggressor shifts for the lane's phase with the model's eye
    width and sampling phase at them, and the mid-swing reference of its
    channel bench."""
    try:
        code = result["code_lane0"]
        shifts = tuple(result["aggressor_shifts"])
        width = result["eye_width_ui"]
        phase = result["sampling_phase_ps"]
        vref = result["blocks"]["channel"]["vref_v"]
    except (KeyError, TypeError) as error:
        raise LaneError(f"the model result lacks {error}") from error
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64:
        raise LaneError(f"model code {code!r} is not a 6-bit code")
    if len(shifts) != 2 or not all(isinstance(x, (int, np.integer)) and not isinstance(x, bool)
                                   and 0 <= x < 127 for x in shifts):
        raise LaneError(f"model aggressor shifts {shifts!r} are not two PRBS7 shifts")
    if (isinstance(width, bool) or not isinstance(width, (int, float, np.floating))
            or not 0 < width <= 1):
        raise LaneError(f"model eye width {width!r} is not within (0, 1] UI")
    if (isinstance(vref, bool) or not isinstance(vref, (int, float, np.floating))
            or not 0 < vref < 1.5):
        raise LaneError(f"model reference {vref!r} V is not a receive level")
    if (isinstance(phase, bool) or not isinstance(phase, (int, float, np.floating))
            or not math.isfinite(phase) or not 0 <= phase < 1e3):
        raise LaneError(f"model sampling phase {phase!r} ps is not a phase")
    return Setting(int(code), (int(shifts[0]), int(shifts[1])), float(width), "model",
                   float(vref), float(phase))


def driver_from_model(result):
    """Driver impedance code and its receive low level from the calibration
    that the model's block benches ran at the same corner."""
    try:
        driver = result["blocks"]["driver"]
        code, low = driver["code"], driver["low_v"]
    except (KeyError, TypeError) as error:
        raise LaneError(f"the model result holds no driver calibration ({error!r} missing)") \
            from error
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
            or not 0 <= code < drivercal.CODES:
        raise LaneError(f"model driver code {code!r} is not a {drivercal.CODE_BITS}-bit code")
    if (isinstance(low, bool) or not isinstance(low, (int, float, np.floating))
            or not math.isfinite(low) or not 0 < low < 1.5):
        raise LaneError(f"model driver low level {low!r} V is not a receive level")
    return int(code), float(low)


def aggressor_edge_from_model(result):
    """The aggressors' tanh edge that the model's channel bench matched to the
    driver's peak slope at its pad, in seconds."""
    try:
        tau = result["blocks"]["channel"]["aggressor_tau_ps"]
    except (KeyError, TypeError) as error:
        raise LaneError(f"the model result holds no aggressor edge ({error!r} missing)") \
            from error
    if (isinstance(tau, bool) or not isinstance(tau, (int, float, np.floating))
            or not math.isfinite(tau) or not 0.5 <= tau <= 20):
        raise LaneError(f"model aggressor edge {tau!r} ps is not a bench edge")
    return float(tau) * 1e-12


def model_setting(workdir, offset_sign=None):
    """The model at the lane's corner and aggressor phase, trained with no
    offset because the transistor lane has none.

    A recorded run with offset_sign (plus or minus) takes instead the
    model's bathtub-worst pair and lane 0's code trained at that 3-sigma
    offset, and moves the reference by the offset, so that both samplers
    decide as ones with that offset would. Its eye width is not compared."""
    import model
    import modelblocks
    result = model.run_lane_model(modelblocks.corner_env(), workdir / "model",
                                  offset_sign=offset_sign)
    setting = setting_from_model(result)
    setting.driver_code, setting.driver_low_v = driver_from_model(result)
    setting.aggressor_tau = aggressor_edge_from_model(result)
    if offset_sign is not None:
        setting.vref += result["reference_shift_v"]
        setting.source = f"model, offset {offset_sign} 3 sigma"
        setting.compared = False
    return setting


def phase_error_ps(model_phase, lane_phase, ui_ps):
    """Model sampling phase less the lane's, folded into half a UI either way."""
    for value, what in ((model_phase, "model phase"), (lane_phase, "lane phase"),
                        (ui_ps, "UI")):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise LaneError(f"{what} must be a number, got {value!r}")
    if ui_ps <= 0:
        raise LaneError(f"UI {ui_ps!r} ps is not positive")
    return float((model_phase - lane_phase + ui_ps / 2) % ui_ps - ui_ps / 2)


def model_eye_error_pct(model_width, lane_width):
    """Model eye width against the transistor lane's, in percent of the latter."""
    for value, what in ((model_width, "model eye width"), (lane_width, "lane eye width")):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)
                and value > 0):
            raise LaneError(f"{what} must be a positive number, got {value!r}")
    return 100.0 * abs(model_width - lane_width) / lane_width


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def pwl(levels, times, edge, start_level):
    """PWL points of a signal that ramps to levels[k] from times[k]."""
    points = [(0.0, start_level)]
    level = start_level
    for time, target in zip(times, levels):
        if target == level:
            continue
        points.append((time, level))
        points.append((time + edge, target))
        level = target
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)


def cmos_input(net, levels, times, vdd, initial, ramps=False):
    """A CMOS input behind a kit inverter: the source carries the complement.
    The input holds initial until the first of times. Each edge has the
    midpoint and 10-90 % time of an EDGE_PS ramp starting at its time, or is
    that ramp with ramps."""
    edge = EDGE_PS * 1e-12
    start = vdd - initial
    inverted = [vdd - level for level in levels]
    if ramps:
        source = [f"V{net} {net}_pre 0 PWL({pwl(inverted, times, edge, start)})"]
    else:
        changes = smooth.steps(inverted, times, start, edge)
        source = smooth.source(net, f"{net}_pre", "0", start, changes,
                               smooth.tau_same_1090(edge))
    gate = f"Xdrv_{net} 0 vddbench {net}_pre {net} {DRIVER}"
    return source + [gate]


def phases(first, count, ui):
    """Rise and fall times of eight one-hot phases, 2 UI wide, a word apart."""
    result = []
    for k in range(8):
        times, levels = [], []
        for word in range(count):
            rise = first + word * WORD_BITS * ui + k * 2 * ui
            times += [rise, rise + 2 * ui]
            levels += [1, 0]
        result.append((times, levels))
    return result


def clock_pair(name, plus, minus, first_rise, ui):
    """A 12.5 GHz CML clock pair through 50 ohm sources, rising through its
    mid level at first_rise."""
    period = 2 * ui
    phase = -360.0 * (first_rise % period) / period

    # A sine has no corners, so it sets no breakpoints. The PULSE clocks it
    # replaces cut the time step at four more instants a UI and cost 28 % more
    # time points.
    return [f"V{name}p {name}p_src 0 SIN({CLOCK_MID:.3f} {CLOCK_SWING:.3f} "
            f"{1 / period:.6g} 0 0 {phase:.4f})",
            f"R{name}p {name}p_src {plus} 50",
            f"V{name}n {name}n_src 0 SIN({CLOCK_MID:.3f} {-CLOCK_SWING:.3f} "
            f"{1 / period:.6g} 0 0 {phase:.4f})",
            f"R{name}n {name}n_src {minus} 50"]


def aggressor(name, bits, first, ui, vdd, node, tau):
    """A PRBS7 aggressor with the driver's impedance. Bit k's edge is a tanh
    of tau (s), the model channel bench's match to the driver's pad slope,
    with the midpoint of an EDGE_PS ramp starting at first + k*ui."""
    if tau is None:
        raise LaneError("no aggressor edge: the model's channel bench gives it")
    edge = EDGE_PS * 1e-12
    times = [first + k * ui for k in range(len(bits))]
    levels = [vdd * b for b in bits]
    changes = smooth.steps(levels, times, levels[0], edge)
    return (smooth.source(name, f"{name}_src", "0", levels[0], changes, tau)
            + [f"R{name} {name}_src {node} 50"])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(values, setting, bits, words, clock_shift, aggressor_first, rx_sample_edge,
         tran_end, datafile):
    vdd, ui = values["vdd"], values["ui"]
    start = START_PS * 1e-12
    word = WORD_BITS * ui
    lines = [f"* cerd2d lane, corner {values['corner']}",
             f".include {values['header']}",
             f".include {values['netlist']}"]
    lines += [f".include {ROOT / path}" for path in INCLUDES]

    # supplies
    lines += ["Vtx vddtx 0 {vdd}", "Vctx vddctx 0 {vdd}", "Vrx vddrx 0 {vdd}",
              "Vrxck vddrxck 0 {vdd}", "Vbench vddbench 0 {vdd}",
              f"Ibtx vddtx ibiastx {IBIAS_A}", f"Ibrx vddrxck ibiasrx {IBIAS_A}"]

    # mid-swing reference, this lane's share of the die's reference network
    lines += refnet.lines(setting.vref, SAMPLERS)

    # transmit phases, even then odd a UI later
    for branch, offset in (("tphe", 0.0), ("tpho", ui)):
        for k, (times, levels) in enumerate(phases(start + offset, words + 1, ui)):
            lines += cmos_input(f"{branch}{k}", [vdd * x for x in levels], times, vdd, 0.0)

    # data words, each branch changing at its own ph2
    for j in range(WORD_BITS):
        branch_offset = ui if j % 2 else 0.0
        times = [start + branch_offset + 4 * ui + n * word for n in range(words)]
        levels = [vdd * bits[n * WORD_BITS + j] for n in range(words)]
        lines += cmos_input(f"wd{j}", levels, times, vdd, levels[0])

    # deskew code on the chain's thermometer lines, as the decoder holds them
    for line in range(1, THERM_LINES + 1):
        level = vdd if setting.code >= line else 0.0
        lines.append(f"Vtherm{line} therm{line} 0 {level:.4f}")

    # driver impedance code, as the transmit die's calibration holds it
    lines += drivercal.code_sources(values["driver_code"], "drvcal", "vdd")

    # I and Q clocks
    i_rise = start + TX_CLOCK_UI * ui + clock_shift
    lines += clock_pair("cki", "cki", "ckib", i_rise, ui)
    lines += clock_pair("ckq", "ckq", "ckqb", i_rise + ui / 2, ui)

    # receive phases on the sampling edge
    # These stay PWL ramps. Their corners, a pair every UI, make ngspice
    # restart its integration, and with smooth receive phases as well the
    # lane transient at ff_cold stopped on a time step too small.
    rx_first = rx_sample_edge + RX_PHASE_UI * ui
    for branch, offset in (("rphe", 0.0), ("rpho", ui)):
        for k, (times, levels) in enumerate(phases(rx_first + offset, words + 8, ui)):
            lines += cmos_input(f"{branch}{k}", [vdd * x for x in levels], times, vdd, 0.0,
                                ramps=True)

    # word outputs into kit inverters
    for branch in ("qe", "qo"):
        for k in range(8):
            lines.append(f"Xload_{branch}{k} 0 vddbench {branch}{k} {branch}{k}_load {LOAD}")

    # slice
    ports = (["vddtx", "vddctx", "vddrx", "vddrxck", "0", "ibiastx", "ibiasrx"]
             + [f"wd{j}" for j in range(16)]
             + [f"tphe{k}" for k in range(8)] + [f"tpho{k}" for k in range(8)]
             + ["cki", "ckib", "ckq", "ckqb", "txpad", "ctxpadp", "ctxpadn",
                "rxpad", "crxpadp", "crxpadn", "vref"]
             + [f"therm{line}" for line in range(1, THERM_LINES + 1)]
             + [f"rphe{k}" for k in range(8)] + [f"rpho{k}" for k in range(8)]
             + [f"qe{k}" for k in range(8)] + [f"qo{k}" for k in range(8)]
             + [f"drvcal{bit}" for bit in range(drivercal.CODE_BITS)])
    lines.append("Xslice " + " ".join(ports) + " slicecore")

    # pads and channels: data with two aggressors, clock pair with a quiet line
    lines += ["Xpad_tx txpad chanpad", "Xpad_rx rxpad chanpad",
              "Xpad_ctxp ctxpadp chanpad", "Xpad_ctxn ctxpadn chanpad",
              "Xpad_crxp crxpadp chanpad", "Xpad_crxn crxpadn chanpad",
              "Xpad_agna aggna chanpad", "Xpad_agnb aggnb chanpad",
              "Xpad_agfa aggfa chanpad", "Xpad_agfb aggfb chanpad",
              "Xchan_data aggna txpad aggnb aggfa rxpad aggfb chan6mm",
              "Xchan_clock ctxpadp ctxpadn quietn crxpadp crxpadn quietf chan6mm",
              "Ragfa aggfa vddbench 50", "Ragfb aggfb vddbench 50",
              "Rquietn quietn vddbench 50", "Rquietf quietf vddbench 50"]
    # Aggressor bit k carries PRBS7 bit k + shift, to the end of the transient.
    count = int(np.ceil((tran_end - aggressor_first) / ui)) + 1
    for name, shift, node in (("agga", setting.shifts[0], "aggna"),
                              ("aggb", setting.shifts[1], "aggnb")):
        pattern = meas.prbs7(count + shift)[shift:]
        lines += aggressor(name, list(pattern), aggressor_first, ui, vdd, node,
                           setting.aggressor_tau)

    # analysis
    probes = ["v(rxpad)", "v(vref)", "v(txpad)", "v(ctxpadp)", "v(ctxpadn)", "v(crxpadp)",
              "v(crxpadn)",
              "v(xslice.ckrx)", "v(xslice.ckrxb)",
              "v(xslice.cktx)", "v(xslice.cktxb)", "v(xslice.xtx.ee)",
              "i(vtx)", "i(vrx)", "i(vrxck)", "i(vctx)"] + list(CLOCK_METERS.values())
    probes += [f"v(qe{k})" for k in range(8)] + [f"v(qo{k})" for k in range(8)]
    # The default sparse solver, not KLU, which stopped the tt deck on the
    # drawn multiplexer's device order (design failure note 4.8). The shunt on
    # every node gives the stack nodes between two off FinFETs a DC path. At
    # -40 C 1 Gohm is too little for the operating point, and 300 Mohm carries
    # at most VDD / 300 Mohm (2.5 nA) against the 50 uA bench bias.
    lines += [f".option rshunt={SHUNT_OHM:g}",
              f".tran 1p {tran_end * 1e12:.1f}p 0 {MAX_STEP_PS}p",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(probes),
              "run",
              "rusage traniter tranpoints rejected trantime loadtime",
              f"wrdata {datafile} " + " ".join(probes),
              "echo lane transient done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def run_ngspice(workdir, name, text):
    """CPU seconds and time points of the transient."""
    log, cpu = spicerun.run_text(workdir, name, text, "lane transient done", LaneError)
    return cpu, time_points(log)


def time_points(log):
    found = re.search(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$", log, re.MULTILINE)
    if not found:
        raise LaneError("the ngspice log gives no transient time points")
    return int(found.group(1))


def load(workdir, datafile, probes, tran_end):
    data = meas.read_wrdata(str(workdir / datafile), probes)
    if data["time"][-1] < tran_end * (1 - 1e-6):
        raise LaneError(f"transient stopped at {data['time'][-1]:.4e} s "
                        f"of {tran_end:.4e} s")
    return data


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def clock_edges(data, t_from):
    """Rising edges of the clock at the samplers after t_from."""
    t = data["time"]
    difference = data["v(xslice.ckrx)"] - data["v(xslice.ckrxb)"]
    times, directions = meas.crossings(t, difference, 0.0, t_from, t[-1])
    rising = times[directions > 0]
    if rising.size < 4:
        raise LaneError("the clock at the samplers does not toggle")
    return rising


def mean_phase(times, period):
    """Circular mean of event times, modulo period."""
    angles = np.mod(times, period) / period * 2 * np.pi
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float(np.mod(mean, 2 * np.pi) / (2 * np.pi) * period)


def selector_shift(data, vdd, ui, t_from):
    """Clock shift that centres the selector's high phase on the even mux's
    stable window: the rising edge belongs half a UI after the mux edges."""
    t = data["time"]
    period = 2 * ui
    mux, _ = meas.crossings(t, data["v(xslice.xtx.ee)"], vdd / 2, t_from, t[-1])
    clock, directions = meas.crossings(
        t, data["v(xslice.cktx)"] - data["v(xslice.cktxb)"], 0.0, t_from, t[-1])
    clock = clock[directions > 0]
    if mux.size < 4 or clock.size < 4:
        raise LaneError("the even mux or the transmit clock does not toggle")
    wanted = mean_phase(mux, period) + ui / 2
    shift = np.mod(wanted - mean_phase(clock, period) + ui, period) - ui
    return float(shift)


def received_words(data, vdd, word, t_from):
    """Sample the word outputs midway between their changes."""
    t = data["time"]
    names = [f"v(qe{k})" for k in range(8)] + [f"v(qo{k})" for k in range(8)]
    changes = []
    for name in names:
        times, _ = meas.crossings(t, data[name], vdd / 2, t_from, t[-1])
        changes += list(times)
    if not changes:
        raise LaneError("no word output changes")
    phases = np.sort(np.mod(changes, word))
    gaps = np.diff(np.concatenate([phases, [phases[0] + word]]))
    widest = int(np.argmax(gaps))
    sample_phase = np.mod(phases[widest] + gaps[widest] / 2, word)
    first = t_from + np.mod(sample_phase - t_from, word)
    times = np.arange(first, t[-1], word)
    even = np.array([[np.interp(s, t, data[f"v(qe{k})"]) > vdd / 2 for k in range(8)]
                     for s in times], dtype=np.int8)
    odd = np.array([[np.interp(s, t, data[f"v(qo{k})"]) > vdd / 2 for k in range(8)]
                    for s in times], dtype=np.int8)
    return even, odd


def streams(even, odd):
    """The received bit stream under each pairing of the two demultiplexers."""
    result = {}
    for order in ("even first", "odd first"):
        for slip in (0, 1):
            first, second = (even, odd) if order == "even first" else (odd, even)
            if slip:
                second = second[1:]
                first = first[:-1]
            pairs = np.stack([first, second], axis=2).reshape(first.shape[0], 16)
            result[(order, slip)] = pairs.reshape(-1)
    return result


# ----------------------------------------------------------------------------
# Victim delay and aggressor placement
# ----------------------------------------------------------------------------

MAX_DELAY_BITS = 28      # whole UI searched for the victim's delay to the pad
MIN_ALIGN_BITS = 16      # pad bits compared at each of those delays
MIN_PAD_EDGES  = 8
EARLY_UI       = 0.2     # an edge of the placement transient ahead of its clock
LANE_DELAY_UI  = 0.1     # the lane transient's victim delay against the one used


def pad_level(t, pad, t_from, t_to):
    """Mid level of the pad between its settled low and high."""
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise LaneError("no pad samples in the window")
    low, high = np.percentile(pad[inside], [2, 98])
    return float((low + high) / 2)


def victim_delay(t, pad, sent, ui, launch, t_end):
    """Delay from the launch of the victim's bit 0 to its crossing of the
    transmit pad's mid level, in seconds.

    Bit k is launched at launch + k*ui. The pad's bits are decided midway
    between its crossings and aligned with the sent bits over every delay of
    up to MAX_DELAY_BITS UI, each scored on the same bits. The alignment must
    be exact and unique, and every sent transition in it must cross the mid
    level once. The delay is the mean over those crossings."""
    t = np.asarray(t, dtype=float)
    pad = np.asarray(pad, dtype=float)
    sent = np.asarray(sent, dtype=np.int8)
    level = pad_level(t, pad, launch, t_end)
    times, directions = meas.crossings(t, pad, level, launch, t_end)
    if times.size < MIN_PAD_EDGES:
        raise LaneError(f"the transmit pad crosses its mid level {times.size} times "
                        f"after the first bit's launch, at least {MIN_PAD_EDGES} needed")

    # pad bits midway between the crossings
    phase = mean_phase(times - launch, ui)
    first = launch + phase + ui / 2
    count = int(np.floor((min(t_end, t[-1]) - first) / ui)) + 1
    scored = min(count - MAX_DELAY_BITS, sent.size)
    if scored < MIN_ALIGN_BITS:
        raise LaneError(f"{max(scored, 0)} pad bits to align at every delay up to "
                        f"{MAX_DELAY_BITS} UI, at least {MIN_ALIGN_BITS} needed")
    received = meas.sample_bits(t, pad, level, first, ui, count)

    # whole UI
    errors = np.array([np.count_nonzero(received[whole:whole + scored] != sent[:scored])
                       for whole in range(MAX_DELAY_BITS + 1)])
    whole = int(np.argmin(errors))
    if errors[whole]:
        raise LaneError(f"the transmit pad's bits match the sent bits at no delay "
                        f"(fewest errors {errors[whole]} of {scored}, at {whole} UI)")
    if np.count_nonzero(errors == 0) > 1:
        matches = ", ".join(str(x) for x in np.flatnonzero(errors == 0))
        raise LaneError(f"the transmit pad's bits match the sent bits at {matches} UI")

    # every sent transition crosses once
    span = min(count - whole, sent.size)
    missed = meas.check_transitions(sent[:span], t, pad, level, first + whole * ui, ui)
    if missed:
        raise LaneError(f"{missed} sent transitions do not cross the transmit pad's "
                        f"mid level once")

    # mean over the transitions' crossings
    bit = np.rint((times - launch - phase) / ui).astype(int) - whole
    inside = (bit >= 1) & (bit < span)
    bit, times, directions = bit[inside], times[inside], directions[inside]
    wanted = (sent[bit] != sent[bit - 1]) & (directions == np.where(sent[bit], 1, -1))
    if not np.any(wanted):
        raise LaneError("no sent transition at the transmit pad to time")
    return float(np.mean(times[wanted] - launch - bit[wanted] * ui))


def transmit_grid(data, launch, ui, t_from):
    """Phase after launch, modulo one UI, of the instants at which the
    transmit clock moves the data pad, from the forwarded clock's pads.

    The clock transmitter passes the Q clock through the data's selector,
    converter and driver, so its pads cross half a UI after those instants."""
    t = data["time"]
    times, _ = meas.crossings(t, data["v(ctxpadp)"] - data["v(ctxpadn)"], 0.0, t_from, t[-1])
    if times.size < MIN_PAD_EDGES:
        raise LaneError("the forwarded clock pads do not toggle")
    return float(np.mod(mean_phase(times - launch, ui) - ui / 2, ui))


def lane_delay(probe_delay, grid, shift, ui):
    """The victim's delay with the bench clocks moved by shift.

    With the selector centred every victim edge follows a clock instant on
    the grid, and the grid moves with the clocks. Without it an edge can lag
    its clock instant, where the branch's data reaches the selector after the
    clock, or lead it by ISI, so the clock instant that moves bit 0 is the one
    from 1 - EARLY_UI before to EARLY_UI after the delay measured."""
    early = EARLY_UI * ui
    lag = np.mod(probe_delay - grid + early, ui) - early
    return float(probe_delay - lag + shift)


def aggressor_start(launch, delay, aggressor_ui, ui):
    """Start of the EDGE_PS ramp that the aggressors' bit 0 edge stands in
    for, so that the edge's midpoint lies on the victim's bit 0 at the pad
    plus aggressor_ui."""
    return launch + delay + aggressor_ui * ui - EDGE_PS * 0.5e-12


@dataclass
class Placement:
    clock_shift:     float   # bench I and Q clocks
    sample_edge:     float   # first sampling edge at the samplers
    probe_delay:     float   # victim delay in the placement transient
    delay:           float   # victim delay at the clock shift
    aggressor_first: float   # start of the aggressors' first ramp
    cpu_s:           float
    time_points:     int


def place(values, setting, workdir):
    """Run the placement transient and place the clocks, the receive phases
    and the aggressors of the lane transient."""
    ui = values["ui"]
    word = WORD_BITS * ui
    start = START_PS * 1e-12
    bits = list(meas.prbs7(PROBE_WORDS * WORD_BITS))
    end = start + PROBE_WORDS * word
    text, probes = deck(values, setting, bits, PROBE_WORDS, 0.0, start, start, end, "probe.dat")
    cpu, points = run_ngspice(workdir, "probe", text)
    data = load(workdir, "probe.dat", probes, end)

    # selector and samplers
    settle = start + word
    edges = clock_edges(data, settle)
    shift = selector_shift(data, values["vdd"], ui, settle)
    sample_edge = float(edges[0] - np.floor((edges[0] - start) / (2 * ui)) * 2 * ui) + shift

    # victim at the transmit pad, then the aggressors on it
    probe_delay = victim_delay(data["time"], data["v(txpad)"], bits, ui, start, end)
    delay = lane_delay(probe_delay, transmit_grid(data, start, ui, settle), shift, ui)
    first = aggressor_start(start, delay, values["aggressor_ui"], ui)
    return Placement(shift, sample_edge, probe_delay, delay, first, cpu, points)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def arguments(argv):
    import argparse
    parser = argparse.ArgumentParser(description="transistor lane bench at the signoff corner")
    parser.add_argument("--offset", choices=["plus", "minus"],
                        help="recorded run: the reference moved by the samplers' 3-sigma "
                             "offset of this sign, with the model's pair and code for it")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    values = corner()
    workdir = pathlib.Path(values["dir"])
    workdir.mkdir(parents=True, exist_ok=True)
    vdd, ui = values["vdd"], values["ui"]
    word = WORD_BITS * ui
    start = START_PS * 1e-12
    cpu = 0.0

    # deskew code, aggressor shifts and driver code
    stage("block benches, model and training")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    setting = model_setting(workdir, options.offset)
    model_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    values["driver_code"] = setting.driver_code

    # placement transient
    stage("placement transient")
    placement = place(values, setting, workdir)
    cpu += placement.cpu_s
    shift = placement.clock_shift

    # lane transient
    stage("lane transient")
    bits = list(meas.prbs7(WORDS * WORD_BITS))
    tran_end = start + (WORDS + 2.5) * word
    text, probes = deck(values, setting, bits, WORDS, shift, placement.aggressor_first,
                        placement.sample_edge, tran_end, "lane.dat")
    lane_cpu, lane_points = run_ngspice(workdir, "lane", text)
    cpu += lane_cpu
    data = load(workdir, "lane.dat", probes, tran_end)
    stage("measurements")

    # bits at the word outputs
    even, odd = received_words(data, vdd, word, start + 2 * word)
    sent = np.array(bits[SKIP_WORDS * WORD_BITS:], dtype=np.int8)
    best = None
    for key, received in streams(even, odd).items():
        if len(received) <= MAX_LATENCY:
            continue
        result = meas.compare_bits(sent, received, MAX_LATENCY)
        if best is None or result[0] < best[0][0]:
            best = (result, key)
    if best is None:
        raise LaneError("too few received words to search the latency")
    (errors, compared, latency), pairing = best

    # eye at the sampler input over the compared bits
    t = data["time"]
    rx = data["v(rxpad)"]
    reference = data["v(vref)"]
    window_start = start + (SKIP_WORDS + 1) * word
    window_end = min(t[-1] - word, window_start + compared * ui)
    opening = meas.eye(t, rx, reference, ui, window_start, window_end)
    kickback = refnet.kickback(t, reference, setting.vref, window_start, window_end)
    analog_first = window_start + np.mod(opening.centre_s - window_start, ui)
    count = int((window_end - analog_first) / ui) - 1
    analog_bits = meas.sample_bits(t, rx, reference, analog_first, ui, count)
    # sent[latency + k] is the bit at the k-th analog bit centre
    analog_errors, analog_compared, analog_latency = meas.compare_bits(
        analog_bits, np.array(bits, dtype=np.int8), len(bits) - count)
    aligned = np.array(bits[analog_latency:analog_latency + analog_compared], dtype=np.int8)
    missed = meas.check_transitions(aligned, t, rx, reference, analog_first, ui)

    # victim delay in the lane transient, against the one the aggressors were placed on
    lane_victim = victim_delay(t, data["v(txpad)"], bits, ui, start, tran_end)

    # sampling clock after the data crossings at the receive pad
    lane_phase = meas.sampling_phase(t, data["v(xslice.ckrx)"], data["v(xslice.ckrxb)"], rx,
                                     reference, ui, window_start, window_end)

    # energy over whole PRBS7 periods
    periods = max(1, int((window_end - window_start) / (127 * ui)))
    energy_end = window_start + periods * 127 * ui
    nbits = periods * 127
    energy = sum(meas.energy_per_bit(t, -data[name], vdd, window_start, energy_end, nbits)
                 for name in ("i(vtx)", "i(vrx)", "i(vrxck)"))
    clock_tx = meas.energy_per_bit(t, -data["i(vctx)"], vdd, window_start, energy_end, nbits)
    groups = {"tx": -data["i(vtx)"], "rx": -data["i(vrx)"], "rxclock": -data["i(vrxck)"]}
    groups.update({name: data[probe] for name, probe in CLOCK_METERS.items()})
    group_energy = {name: meas.energy_per_bit(t, current, vdd, window_start, energy_end, nbits)
                    for name, current in groups.items()}

    print(f"prbs_errors = {errors}")
    print(f"prbs_bits = {compared}")
    print(f"eye_width_ui = {opening.width_ui:.4f}")
    print(f"eye_height_mv = {opening.height_v * 1e3:.2f}")
    print(f"energy_pj_bit = {energy * 1e12:.4f}")
    print(f"energy_clock_tx_pj_bit = {clock_tx * 1e12:.4f}")
    for name, value in group_energy.items():
        print(f"energy_{name}_pj_bit = {value * 1e12:.4f}")
    print(f"vref_v = {setting.vref:.4f}")
    print(f"vref_kickback_mv = {kickback * 1e3:.3f}")
    print(f"latency_bits = {latency}")
    print(f"pad_errors = {analog_errors}")
    print(f"missed_transitions = {missed}")
    print(f"deskew_code = {setting.code}")
    print(f"driver_code = {setting.driver_code}")
    print(f"driver_low_mv = {setting.driver_low_v * 1e3:.2f}")
    # the code comes from the model's calibration, whose time is in model_cpu_s
    print("driver_cpu_s = 0.0")
    print(f"aggressor_shift_a = {setting.shifts[0]}")
    print(f"aggressor_shift_b = {setting.shifts[1]}")
    print(f"aggressor_tau_ps = {setting.aggressor_tau * 1e12:.3f}")
    print(f"model_lane = {MODEL_LANE}")
    if setting.compared:
        phase_error = phase_error_ps(setting.model_phase, lane_phase * 1e12, ui * 1e12)
        print(f"model_eye_width_ui = {setting.model_width:.4f}")
        print(f"model_eye_error_pct = "
              f"{model_eye_error_pct(setting.model_width, opening.width_ui):.2f}")
        print(f"model_phase_ps = {setting.model_phase:.2f}")
        print(f"model_phase_error_ps = {abs(phase_error):.2f}")
        print(f"# model sampling phase less the lane's: {phase_error:+.2f} ps")
        print("# deskew code: lane 0 of the model trained with no sampler offset, as this "
              "lane has none")
    else:
        print(f"# recorded run: {setting.source}, reference {setting.vref:.4f} V; "
              f"the model's eye width and phase are not compared")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"clock_shift_ps = {shift * 1e12:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"placement_cpu_s = {placement.cpu_s:.1f}")
    print(f"placement_time_points = {placement.time_points}")
    print(f"lane_cpu_s = {lane_cpu:.1f}")
    print(f"lane_time_points = {lane_points}")
    print(f"lane_cpu_s_bit = {lane_cpu / max(compared, 1):.3f}")
    print(f"victim_delay_ui = {placement.delay / ui:.4f}")
    print(f"victim_delay_bits = {int(np.floor(placement.delay / ui))}")
    print(f"victim_probe_delay_ui = {placement.probe_delay / ui:.4f}")
    print(f"victim_lane_delay_ui = {lane_victim / ui:.4f}")
    print(f"aggressor_start_ps = {placement.aggressor_first * 1e12:.2f}")
    print(f"lane_phase_ps = {lane_phase * 1e12:.2f}")
    print(f"# word pairing: {pairing[0]}, slip {pairing[1]}")
    print(f"bench_cpu_s = {spicerun.bench_cpu_s():.1f}")

    if compared < 127:
        raise LaneError(f"only {compared} bits compared, at least 127 needed")
    if missed:
        raise LaneError(f"{missed} sent transitions did not cross the reference")
    if abs(lane_victim - placement.delay) > LANE_DELAY_UI * ui:
        raise LaneError(f"the victim reached the transmit pad {lane_victim / ui:.4f} UI after "
                        f"its launch, the aggressors were placed for {placement.delay / ui:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, meas.MeasureError, refnet.ReferenceError,
            drivercal.CalibrationError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
