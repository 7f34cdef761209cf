# ----------------------------------------------------------------------------
# modelblocks.py  Block benches that set the lane model's parameters
# ----------------------------------------------------------------------------
"""Short transistor benches at the corner that signoff gives, each a plain
ngspice deck written here, and the parameter file that the SystemVerilog
model reads (format 1, one "key value" or "key index value" a line)."""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockbench  # noqa: E402
import drivercal   # noqa: E402
import lanemeas    # noqa: E402
import mismatch    # noqa: E402
import reference as refnet  # noqa: E402
import smooth      # noqa: E402
import spicerun    # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

IBIAS_A         = 50e-6      # bench bias current into each biasgen, as in the lane
EDGE_PS         = 12.0       # bench edges, as in the lane
CLOCK_LOW       = 0.30       # bench CML clock into the selectors, as in the lane
CLOCK_HIGH      = 0.70
DRIVER          = "INVx4_ASAP7_75t_R"
CAL_NETS        = "cal0 cal1 cal2 cal3"   # sstdrv's code lines, held by the channel bench
OPTRAN          = "optran 0 0 0 200p 400n 0"   # channel bench's transient operating point
BIAS_GUESS_V    = 0.40       # first guess of the biasgen nodes (about 0.42 V at tt)

RESPONSE_START  = -80.0      # response grid, ps from the victim's rising crossing
RESPONSE_SPAN   = 1200.0     # launch to launch; the last sample is the next rest level
RESPONSE_STEP   = 1.0
FIRST_LAUNCH    = 480.0      # selector clock edge that launches the first step
AGGRESSOR_TAUS  = (0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.0)   # tanh edges tried, ps
SLOPE_MATCH     = 0.05       # the aggressor pad's peak slope against the driver's, each way
STEP_PERIODS    = 15         # clock periods between the two steps
CLOCK_SETTLE    = 14         # clock periods before the forwarded clock is read
CLOCK_CROSSINGS = 8          # rising crossings that time it, at least

APERTURE_EARLY  = -20.0      # data crossings swept against the clock crossing, ps
APERTURE_LATE   = 40.0
APERTURE_STEP   = 1.0
APERTURE_WEAK   = 0.2        # held swing below this share of the full one is weak
APERTURE_FIRST  = 8          # clock periods before the sweep
READ_AFTER_PS   = 60.0       # slave output read after the rising clock crossing

OFFSET_SAMPLERS = 16         # samplers in the mismatch deck, each its own draw
OFFSET_SEED     = 1
OFFSET_RANGE_V  = 0.030      # ramp about the reference, each way
OFFSET_FINE_V   = 0.015      # ramp in fine steps within this, each way
OFFSET_STEP_V   = 0.001      # fine ramp change a clock period
OFFSET_COARSE_V = 0.003      # ramp change a clock period outside the fine span
OFFSET_EDGE_PS  = 2.0        # ramp change's 10-90 % time, over 0.8

SELECTOR_SPAN   = 10         # selector deck's clock periods
SELECTOR_READ   = 4          # last periods measured

# offset breakdown: latch role and device names in the sampler's copies
OFFSET_GROUPS   = {"input_pair":        ("master", ("N1", "N2")),
                   "regenerating_pair": ("master", ("N3", "N4")),
                   "clock_devices":     ("master", ("N5", "N6")),
                   "slave":             ("slave", None)}

LATCH_BITS      = (0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1)
LATCH_FIRST     = 8          # clock periods before the first bit read
LATCH_EDGE      = 0.15       # data edge after the rising clock crossing, in periods
LATCH_READ      = 0.42       # master outputs read after the rising crossing, in periods

DCD_SEEDS       = list(range(1, 11))
DCD_CODE        = 63
CODES           = 64
BER             = 1e-12

# The sampler decks start Newton at the bias levels: from zero, biasgen's
# replica branch left the clock gates without a solution at ff_cold ("singular
# matrix" before gmin stepping, which the decks count as an abort).
MIRROR_GUESS_V  = 0.25       # biasgen's PMOS mirror gate, 0.19 to 0.32 V over the corners
SAMPLER_NODESET = (".nodeset " + " ".join(f"v({node})={BIAS_GUESS_V}" for node in
                                          ("ibias", "vcm", "vlatch", "xbias.rep"))
                   + f" v(xbias.pm)={MIRROR_GUESS_V}")

# ngspice can exit 0 after these too, besides the runner's own list
ABORTS = (r"singular matrix",)


class BlockError(Exception):
    """A block bench that did not run to its end or cannot be read."""


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner_env(environ=None):
    """The corner from the SIGNOFF_* variables, keyed by lower-case names.

    The clock benches read the same variables, so their reader serves here,
    with the mismatch sigma held positive because the offset loop needs it."""
    try:
        env = clockbench.corner_env(environ)
    except clockbench.ClockError as error:
        raise BlockError(str(error)) from error
    if env["vt_sigma_1fin"] <= 0:
        raise BlockError("SIGNOFF_VT_SIGMA_1FIN must be positive")
    env["ui_ps"] = 1e3 / env["rate_gbps"]
    env["period_ps"] = 2 * env["ui_ps"]
    return env


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def run_ngspice(workdir, name, text, marker):
    """Run one deck in workdir; returns the CPU seconds it took."""
    return spicerun.run_text(workdir, name, text, marker, BlockError, ABORTS)[1]


def load_waves(workdir, datafile, names, end_ps):
    data = lanemeas.read_wrdata(str(Path(workdir) / datafile), names)
    if data["time"][-1] < end_ps * 1e-12 * (1 - 1e-6):
        raise BlockError(f"{datafile}: transient stopped at {data['time'][-1]:.4e} s "
                         f"of {end_ps * 1e-12:.4e} s")
    data["time"] = data["time"] * 1e12
    return data


def header(env, title, includes):
    lines = [f"cerd2d model block bench, {title}, corner {env['corner']}",
             f".include {env['header']}",
             f".include {ROOT / 'spice' / 'wires.sp'}"]
    lines += [f".include {path}" for path in includes]
    return lines


def pwl(points):
    return " ".join(f"{t:.3f}p {v:.5f}" for t, v in points)


def level_source(name, node, start, levels, times, edge, tau):
    """A B source at node whose level moves to levels[k] through a tanh edge
    centred where a ramp from times[k] lasting edge would be (ps), tau in ps.
    It sets no breakpoints, where a PWL source stops at every corner."""
    try:
        changes = smooth.steps(levels, [time * 1e-12 for time in times], start, edge * 1e-12)
        return smooth.source(name, node, "0", start, changes, tau * 1e-12)
    except smooth.SourceError as error:
        raise BlockError(f"source {name}: {error}") from error


def clock_shape(period, tau):
    """0 to 2 over each period, crossing 1 rising at whole periods and falling
    at half periods, with tanh edges of tau (ps) and no breakpoints."""
    frequency = 1e12 / period
    phase = f"(time*{frequency:.9e}-floor(time*{frequency:.9e}))"
    scale = f"{period / tau:.6f}"
    return (f"(1+tanh({phase}*{scale})-tanh(({phase}-0.5)*{scale})"
            f"+tanh(({phase}-1)*{scale}))")


def clock_sources(name, period, low, high, edge):
    """A CML clock pair at nodes {name}p_src and {name}n_src whose rising
    crossings fall on whole periods, each edge with the 10-90 % time of a
    ramp of length edge. The sources start at their mid level, so the
    operating point leaves the coupling capacitors at the running mean."""
    # With the ramp's peak slope instead, the aperture moved by 0.5 ps from
    # the ramp clock's at tt; with its 10-90 % time, by 0.07 ps.
    shape = clock_shape(period, smooth.tau_same_1090(edge))
    half = (high - low) / 2
    return [f"B{name}p {name}p_src 0 V={low:.6g}+{half:.6g}*{shape}",
            f"B{name}n {name}n_src 0 V={high:.6g}-{half:.6g}*{shape}"]


def ramp_clock_sources(name, period, low, high, edge):
    """The same clock pair from PWL sources with linear edges of length edge."""
    mid = (low + high) / 2
    lines = []
    for suffix, rising in (("p", True), ("n", False)):
        top, bottom = (high, low) if rising else (low, high)
        points = [(0.0, mid), (edge / 2, top), (period / 2 - edge / 2, top),
                  (period / 2 + edge / 2, bottom), (period - edge / 2, bottom),
                  (period, mid)]
        lines.append(f"V{name}{suffix} {name}{suffix}_src 0 PWL({pwl(points)}) r=0")
    return lines


def clock_pair(name, plus, minus, period, low, high, edge, ramp=False):
    """A clock pair through 50 ohm into plus and minus, smooth or ramp-edged."""
    sources = ramp_clock_sources if ramp else clock_sources
    return sources(name, period, low, high, edge) + [
        f"R{name}p {name}p_src {plus} 50", f"R{name}n {name}n_src {minus} 50"]


def cmos_input(net, levels, times, vdd, start):
    """A CMOS input behind a kit inverter; the source carries the complement
    with the bench edge's midpoint and 10-90 % time."""
    inverted = [vdd - level for level in levels]
    return level_source(net, f"{net}_pre", vdd - start, inverted, times, EDGE_PS,
                        smooth.tau_same_1090(EDGE_PS)) + [
        f"Xinv_{net} 0 vddbench {net}_pre {net} {DRIVER}"]


def first_crossing(t, v, level, t_from, t_to, what):
    times, _ = lanemeas.crossings(t, v, level, t_from, t_to)
    if times.size == 0:
        raise BlockError(f"{what}: no crossing of {level:.4f} V in [{t_from:.1f}, "
                         f"{t_to:.1f}] ps")
    return float(times[0])


# ----------------------------------------------------------------------------
# Driver, pads, channel and termination
# ----------------------------------------------------------------------------

def wire(net, length):
    """A net between cells with its floorplan load, as in spice/wires.sp."""
    return f"Cw_{net} {net} 0 {{{length}*wire_cap_um*wire_scale*cap_scale}}"


def transmit_chain(name, pad, vdd, period, first, second, swapped, held=False):
    """cmlsel2, cml2cmos and sstdrv as in the transmitter, each selector with
    its own bench clock. The selector's data inputs step so that its output
    moves on the rising clock edges at first and second. Held, the inputs
    stay apart, as in the clock lane's transmitter, so the output follows
    every edge of the bench clock, whose edges fall on whole UIs."""
    even_times = [] if held else [first - period / 2, second - period / 2]
    odd_times = [] if held else [first, second]
    high, low = (0.0, vdd) if swapped else (vdd, 0.0)
    lines = clock_pair(f"ck{name}", f"ck_{name}", f"ckb_{name}", period, CLOCK_LOW,
                       CLOCK_HIGH, EDGE_PS)
    up, down = ([], []) if held else ([high, low], [low, high])
    lines += cmos_input(f"de_{name}", up, even_times, vdd, high if held else low)
    lines += cmos_input(f"deb_{name}", down, even_times, vdd, low if held else high)
    lines += cmos_input(f"do_{name}", up, odd_times, vdd, low)
    lines += cmos_input(f"dob_{name}", down, odd_times, vdd, high)
    lines += [f"Xsel_{name} vddtx 0 vcmtx de_{name} deb_{name} do_{name} dob_{name} "
              f"ck_{name} ckb_{name} ser_{name} serb_{name} cmlsel2",
              f"Xconv_{name} vddtx 0 ser_{name} serb_{name} cmos_{name} cml2cmos",
              f"Xdrv_{name} vddtx 0 cmos_{name} {pad} {CAL_NETS} sstdrv"]
    lines += [wire(f"{net}_{name}", "len_mux_sel") for net in ("de", "deb", "do", "dob")]
    lines += [wire(f"{net}_{name}", "len_txclk") for net in ("ck", "ckb")]
    lines += [wire(f"{net}_{name}", "len_sel_conv") for net in ("ser", "serb")]
    lines += [wire(f"cmos_{name}", "len_conv_drv"), wire(pad, "len_txpad")]
    return lines


def channel_supplies(env, title, code):
    """Header, supplies, both biasgens and the driver code lines of the
    channel decks."""
    lines = header(env, title, [env["netlist"], ROOT / "channel" / "chan6mm.sp",
                                ROOT / "channel" / "pads.sp",
                                ROOT / "build" / "kit" / "stdcells.sp"])
    lines += ["",
              "* supplies and bias",
              "Vtx vddtx 0 {vdd}", "Vrx vddrx 0 {vdd}", "Vbench vddbench 0 {vdd}",
              f"Ibtx vddtx ibiastx {IBIAS_A}", "Xbiastx vddtx 0 ibiastx vcmtx vlatchtx biasgen",
              f"Ibrx vddrx ibiasrx {IBIAS_A}", "Xbiasrx vddrx 0 ibiasrx vcmrx vlatchrx biasgen",
              "* the operating point's first pass holds the bias nodes here, then frees them",
              ".nodeset " + " ".join(f"v({node})={BIAS_GUESS_V}"
                                     for node in ("ibiastx", "vcmtx", "vlatchtx", "ibiasrx",
                                                  "vcmrx", "vlatchrx")),
              "",
              "* driver impedance code from the calibration, every sstdrv"]
    return lines + drivercal.code_sources(code, "cal", "vdd")


def transient(step, end, probes, datafile, marker):
    """A transient to end (ps) at a step of at most step (ps), which writes
    the probes to datafile and then echoes marker."""
    return ["",
            f".tran {step}p {end:.1f}p 0 {step}p",
            ".control",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            "save " + " ".join(probes), "run",
            f"wrdata {datafile} " + " ".join(probes),
            f"echo {marker}", ".endc", ".end"]


def channel_run(end, probes, datafile, marker):
    """The channel decks' transient in RESPONSE_STEP steps to end."""
    return ["",
            f".tran {RESPONSE_STEP}p {end:.1f}p 0 {RESPONSE_STEP}p",
            ".control",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            "* Newton from the nodeset, then a transient operating point: gmin and",
            "* source stepping found none at ff_cold, and 400 ns lets biasgen's 10 pF",
            "* filter charge (design failure notes 2.7 and 4.7); neither alone served",
            OPTRAN,
            "save " + " ".join(probes),
            "run",
            f"wrdata {datafile} " + " ".join(probes),
            f"echo {marker}",
            ".endc", ".end"]


def channel_deck(env, datafile, code):
    """The victim's two steps from the transistor driver through pads,
    channel and termination, its neighbours quiet."""
    vdd = env["vdd"]
    period = env["period_ps"]
    first = FIRST_LAUNCH
    second = first + STEP_PERIODS * period
    end = second + RESPONSE_SPAN + 2 * period
    lines = channel_supplies(env, "driver steps through pads and channel", code)
    lines += ["",
              "* victim from the transistor driver, neighbours quiet"]
    lines += transmit_chain("v", "txpad", vdd, period, first, second, False)
    lines += ["Xch_v qna_v txpad qnb_v qfa_v rxpad qfb_v chan6mm",
              "Xterm_v vddrx 0 rxpad rxterm", wire("rxpad", "len_rxpad")]
    for node in ("txpad", "rxpad", "qna_v", "qnb_v", "qfa_v", "qfb_v"):
        lines.append(f"Xpad_{node} {node} chanpad")
    lines += [f"R{node} {node} vddbench 50" for node in ("qna_v", "qnb_v", "qfa_v", "qfb_v")]
    probes = ["v(txpad)", "v(rxpad)"]
    lines += channel_run(end, probes, datafile, "channel transient done")
    return "\n".join(lines) + "\n", probes, end, first, second


def aggressor_deck(env, datafile, code, tau):
    """Each aggressor steps up and down beside a victim held by its own
    driver, from a bench source with the driver's impedance and a tanh edge
    of tau (ps) whose midpoint is where a ramp from FIRST_LAUNCH lasting
    EDGE_PS would have it. No CML stage is in this deck, so it needs no
    bias; the held drivers' operating point still needs the transient one at
    ff_hot, where gmin stepping failed on their stacks."""
    vdd = env["vdd"]
    aggressor = FIRST_LAUNCH
    end = aggressor + STEP_PERIODS * env["period_ps"] + RESPONSE_SPAN + 2 * env["period_ps"]
    lines = header(env, "aggressor steps and far-end crosstalk",
                   [env["netlist"], ROOT / "channel" / "chan6mm.sp",
                    ROOT / "channel" / "pads.sp", ROOT / "build" / "kit" / "stdcells.sp"])
    lines += ["", "* supplies and the driver impedance code, every sstdrv",
              "Vtx vddtx 0 {vdd}", "Vrx vddrx 0 {vdd}", "Vbench vddbench 0 {vdd}"]
    lines += drivercal.code_sources(code, "cal", "vdd")
    for name in ("a", "b"):
        near_a, near_b, far_a, far_b = {"a": ("agn_a", "qn_a", "agf_a", "qf_a"),
                                         "b": ("qn_b", "agn_b", "qf_b", "agf_b")}[name]
        lines += ["",
                  f"* aggressor {name} from a bench source with the driver's impedance",
                  f"Xdrv_{name} vddtx 0 0 vpad_{name} {CAL_NETS} sstdrv",
                  f"Xch_{name} {near_a} vpad_{name} {near_b} {far_a} xrx_{name} {far_b} chan6mm",
                  f"Xterm_{name} vddrx 0 xrx_{name} rxterm",
                  f"Ragg_{name} agg_{name}_src agn_{name} 50",
                  f"Ragf_{name} agf_{name} vddbench 50",
                  f"Rqn_{name} qn_{name} vddbench 50",
                  f"Rqf_{name} qf_{name} vddbench 50",
                  wire(f"vpad_{name}", "len_txpad"), wire(f"xrx_{name}", "len_rxpad")]
        lines += level_source(f"agg_{name}", f"agg_{name}_src", 0.0, [vdd, 0.0],
                              [aggressor, aggressor + RESPONSE_SPAN], EDGE_PS, tau)
        for node in (f"agn_{name}", f"qn_{name}", f"agf_{name}", f"qf_{name}",
                     f"vpad_{name}", f"xrx_{name}"):
            lines.append(f"Xpad_{node} {node} chanpad")
    probes = ["v(xrx_a)", "v(xrx_b)", "v(agn_a)", "v(agn_b)"]
    lines += channel_run(end, probes, datafile, "aggressor transient done")
    return "\n".join(lines) + "\n", probes, end, aggressor


def edge_deck(env, datafile, taus):
    """One bench source a tanh edge of each tau (ps) through 50 ohm into a
    pad and the channel's outer line, every other line end in 50 ohm: the
    aggressor's pad edge for each tau, on passive parts alone."""
    vdd = env["vdd"]
    launch = FIRST_LAUNCH
    end = launch + 8 * EDGE_PS + max(taus) * 6
    lines = header(env, "aggressor pad edge against the source's tanh edge",
                   [ROOT / "channel" / "chan6mm.sp", ROOT / "channel" / "pads.sp"])
    lines.append("Vbench vddbench 0 {vdd}")
    probes = []
    for index, tau in enumerate(taus):
        lines += level_source(f"e{index}", f"e{index}_src", 0.0, [vdd], [launch], EDGE_PS, tau)
        lines += [f"Re{index} e{index}_src n{index} 50", f"Xpad_n{index} n{index} chanpad",
                  f"Xch{index} n{index} m{index} o{index} fn{index} fm{index} fo{index} chan6mm"]
        lines += [f"Rt{index}{node} {node}{index} vddbench 50" for node in ("m", "o", "fn", "fm",
                                                                            "fo")]
        probes.append(f"v(n{index})")
    # the channel decks' step, so that every pad slope is read on the same grid
    lines += transient(RESPONSE_STEP, end, probes, datafile, "edge transient done")
    return "\n".join(lines) + "\n", probes, end, launch


def peak_slope(t, v, t_from, t_to):
    """Largest |dv/dt| in [t_from, t_to], in volts a ps when t is in ps."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 3:
        raise BlockError(f"fewer than three samples in [{t_from:.1f}, {t_to:.1f}] ps")
    t, v = t[inside], v[inside]
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise BlockError("samples are not a waveform")
    return float(np.max(np.abs(np.diff(v) / np.diff(t))))


def matching_tau(taus, slopes, target):
    """The tanh edge whose pad slope is target, interpolated on logarithms of
    both between the two edges tried that bracket it. A faster edge must give a
    steeper pad, and the target must lie within the edges tried."""
    taus = np.asarray(taus, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if taus.size < 2 or taus.size != slopes.size or np.any(np.diff(taus) <= 0):
        raise BlockError(f"edges {taus} with slopes {slopes} are no ascending table")
    if not np.all(slopes > 0):
        raise BlockError(f"pad slopes {slopes} are not all positive")
    if np.any(np.diff(slopes) >= 0):
        raise BlockError(f"pad slopes {slopes} do not fall as the edge slows")
    if not slopes[-1] <= target <= slopes[0]:
        raise BlockError(f"the driver's pad slope {target:.4f} V/ps lies outside the "
                         f"{slopes[-1]:.4f} to {slopes[0]:.4f} V/ps that the edges tried give")
    return float(np.exp(np.interp(np.log(target), np.log(slopes)[::-1], np.log(taus)[::-1])))


def clock_lane_deck(env, datafile, code):
    """The forwarded clock lane alone, read over CLOCK_CROSSINGS periods
    after CLOCK_SETTLE. It shares nothing with the data lane but ideal
    supplies, so it runs in its own deck, which ends when its reading does:
    the running clock costs two thirds of a deck that held both for the
    data lane's whole span."""
    vdd = env["vdd"]
    period = env["period_ps"]
    end = (CLOCK_SETTLE + CLOCK_CROSSINGS + 1) * period
    lines = channel_supplies(env, "forwarded clock through pads and channel", code)

    # forwarded clock lane: the bench clock running on both pads, the n pad inverted
    lines += ["", "* clock lane: one transmitter a pad, its own channel and the clock receiver"]
    lines += transmit_chain("cp", "ctxpadp", vdd, period, 0.0, 0.0, False, held=True)
    lines += transmit_chain("cn", "ctxpadn", vdd, period, 0.0, 0.0, True, held=True)
    lines += ["Xch_c ctxpadp ctxpadn quietn crxpadp crxpadn quietf chan6mm",
              "Rquietn quietn vddbench 50", "Rquietf quietf vddbench 50",
              "Xclkrx vddrx 0 vcmrx crxpadp crxpadn crx crxb clkrx",
              wire("crxpadp", "len_ckpad"), wire("crxpadn", "len_ckpad"),
              wire("crx", "len_rx_dist"), wire("crxb", "len_rx_dist")]
    for node in ("ctxpadp", "ctxpadn", "crxpadp", "crxpadn"):
        lines.append(f"Xpad_{node} {node} chanpad")

    probes = ["v(crxpadp)", "v(crxpadn)"]
    lines += channel_run(end, probes, datafile, "clock lane transient done")
    return "\n".join(lines) + "\n", probes, end


def grid():
    count = int(round(RESPONSE_SPAN / RESPONSE_STEP)) + 1
    return RESPONSE_START + RESPONSE_STEP * np.arange(count)


def clock_pad_delay(t, clock, launch, ui, t_from, t_to, near):
    """Delay of a running clock's rising crossings after its launch edges.

    The clock's edges leave on launch + k UI, so only the delay's fraction
    of a UI is seen. It is the circular mean over the crossings, and the
    whole UIs are those that bring it nearest to near, the data step's
    delay through the same transmitter and channel. A 12.5 GHz clock
    crosses where its fundamental's phase puts it, earlier than a step's
    middle on a lossy line, so a step would not time it."""
    times, directions = lanemeas.crossings(t, clock, 0.0, t_from, t_to)
    rising = times[directions > 0]
    if rising.size < CLOCK_CROSSINGS:
        raise BlockError(f"the clock receive pads rise {rising.size} times in [{t_from:.1f}, "
                         f"{t_to:.1f}] ps, at least {CLOCK_CROSSINGS} needed")
    angles = 2 * np.pi * np.mod(rising - launch, ui) / ui
    mean = np.mean(np.exp(1j * angles))
    if abs(mean) < 0.9:
        raise BlockError("the clock receive pads' crossings share no phase")
    fraction = float(np.mod(np.angle(mean), 2 * np.pi) / (2 * np.pi) * ui)
    return fraction + ui * float(np.round((near - fraction) / ui))


def channel_responses(env, workdir, code):
    """Victim step responses, crosstalk step responses and timing at the corner,
    every driver at the impedance code."""
    vdd = env["vdd"]
    period = env["period_ps"]
    text, probes, end, first, second = channel_deck(env, "channel.dat", code)
    cpu = run_ngspice(workdir, "channel", text, "channel transient done")
    data = load_waves(workdir, "channel.dat", probes, end)
    t = data["time"]
    rx = data["v(rxpad)"]
    tx = data["v(txpad)"]

    # which launch rises at the receive pad
    launches = (first, second)
    before = [float(np.interp(launch, t, rx)) for launch in launches]
    after = [float(np.interp(launch + period * 4, t, rx)) for launch in launches]
    if after[0] > before[0] and after[1] < before[1]:
        rise_launch, fall_launch = first, second
    elif after[0] < before[0] and after[1] > before[1]:
        rise_launch, fall_launch = second, first
    else:
        raise BlockError(f"the receive pad does not step up and down "
                         f"({before} V before, {after} V after the launches)")

    # decision level halfway between the settled levels before the launches
    settled_low = before[launches.index(rise_launch)]
    settled_high = before[launches.index(fall_launch)]
    try:
        vref = refnet.mid_swing(settled_high, settled_low)
    except refnet.ReferenceError as error:
        raise BlockError(f"receive levels: {error}") from error

    # victim crossings
    rise_cross = first_crossing(t, rx, vref, rise_launch, rise_launch + 4 * period,
                                "receive pad, rising step")
    fall_cross = first_crossing(t, rx, vref, fall_launch, fall_launch + 4 * period,
                                "receive pad, falling step")
    delay = rise_cross - rise_launch
    tx_offset = np.mean([first_crossing(t, tx, vref, launch, launch + 2 * period,
                                        "transmit pad") - launch for launch in launches])

    # step responses on the grid
    tau = grid()
    rise_level = np.interp(rise_cross + tau, t, rx)
    fall_level = np.interp(fall_launch + delay + tau, t, rx)
    low = float(rise_level[0])
    high = float(fall_level[0])
    swing = high - low
    if not swing > 0:
        raise BlockError(f"receive swing {swing:.4f} V is not positive")
    rise = rise_level - low
    fall = fall_level - high

    # transmit edge, 20 to 80 %
    tx_low = float(np.interp(rise_launch - period, t, tx))
    tx_high = float(np.interp(fall_launch - period, t, tx))
    t20 = first_crossing(t, tx, tx_low + 0.2 * (tx_high - tx_low), rise_launch,
                         rise_launch + 2 * period, "transmit pad 20 %")
    t80 = first_crossing(t, tx, tx_low + 0.8 * (tx_high - tx_low), rise_launch,
                         rise_launch + 2 * period, "transmit pad 80 %")
    r20 = first_crossing(t, rx, low + 0.2 * swing, rise_launch, rise_launch + 4 * period,
                         "receive pad 20 %")
    r80 = first_crossing(t, rx, low + 0.8 * swing, rise_launch, rise_launch + 4 * period,
                         "receive pad 80 %")

    # the aggressors' edge: the driver's peak slope at its pad
    driver_slope = max(peak_slope(t, tx, launch, launch + 2 * period) for launch in launches)
    text, probes, end, launch = edge_deck(env, "edge.dat", AGGRESSOR_TAUS)
    cpu += run_ngspice(workdir, "edge", text, "edge transient done")
    edges = load_waves(workdir, "edge.dat", probes, end)
    slopes = [peak_slope(edges["time"], edges[probe], launch - EDGE_PS, end) for probe in probes]
    aggressor_tau = matching_tau(AGGRESSOR_TAUS, slopes, driver_slope)

    # crosstalk: the aggressor edge sits on the victim's transmit pad crossing
    text, probes, end, aggressor = aggressor_deck(env, "aggressor.dat", code, aggressor_tau)
    cpu += run_ngspice(workdir, "aggressor", text, "aggressor transient done")
    data = load_waves(workdir, "aggressor.dat", probes, end)
    t = data["time"]
    aggressor_slope = min(peak_slope(t, data[f"v(agn_{name})"], aggressor - EDGE_PS,
                                     aggressor + RESPONSE_SPAN / 2) for name in ("a", "b"))
    if abs(aggressor_slope / driver_slope - 1) > SLOPE_MATCH:
        raise BlockError(f"the aggressor pads' peak slope {aggressor_slope:.4f} V/ps is not "
                         f"within {SLOPE_MATCH:.0%} of the driver's {driver_slope:.4f} V/ps")
    fext = {}
    linearity = 0.0
    for name in ("a", "b"):
        far = data[f"v(xrx_{name})"]
        middle = aggressor + EDGE_PS / 2     # the aggressor edge's midpoint
        reference = middle - tx_offset + delay
        up = np.interp(reference + tau, t, far)
        down = np.interp(reference + RESPONSE_SPAN + tau, t, far)
        fext[name] = up - up[0]
        linearity = max(linearity, float(np.max(np.abs((down - down[0]) + fext[name]))))

    # forwarded clock at its receive pads against the data
    text, probes, end = clock_lane_deck(env, "clock.dat", code)
    cpu += run_ngspice(workdir, "clock", text, "clock lane transient done")
    data = load_waves(workdir, "clock.dat", probes, end)
    clock = data["v(crxpadp)"] - data["v(crxpadn)"]
    clock_delay = clock_pad_delay(data["time"], clock, 0.0, period / 2, CLOCK_SETTLE * period,
                                  end, delay)

    return {"rise": rise, "fall": fall, "fext_a": fext["a"], "fext_b": fext["b"],
            "low_v": low, "swing_v": swing, "vref_v": vref,
            "settled_low_v": settled_low, "settled_high_v": settled_high,
            "edge_ps": t80 - t20, "rx_edge_ps": r80 - r20,
            "tx_swing_v": tx_high - tx_low, "delay_ps": delay,
            "fall_cross_ps": fall_cross - fall_launch - delay,
            "clock_skew_ps": float(clock_delay - delay),
            "fext_linearity_v": linearity, "driver_slope_v_ps": driver_slope,
            "aggressor_slope_v_ps": aggressor_slope, "aggressor_tau_ps": aggressor_tau,
            "cpu_s": cpu}


# ----------------------------------------------------------------------------
# Selector
# ----------------------------------------------------------------------------

def selector_deck(env, datafile):
    """The clock transmitter's selector on the bench clock: data inputs held
    at the rails, so q and qb carry 1010 at the full rate into cml2cmos."""
    period = env["period_ps"]
    end = SELECTOR_SPAN * period
    lines = header(env, "selector swing on held inputs", [env["netlist"]])
    lines += ["",
              "* supplies and bias; the selector has its own supply for its current",
              "Vtx vddtx 0 {vdd}", "Vsel vddsel 0 {vdd}",
              f"Ibtx vddtx ibiastx {IBIAS_A}", "Xbiastx vddtx 0 ibiastx vcmtx vlatchtx biasgen",
              ".nodeset " + " ".join(f"v({node})={BIAS_GUESS_V}"
                                     for node in ("ibiastx", "vcmtx", "vlatchtx", "xbiastx.rep"))
              + f" v(xbiastx.pm)={MIRROR_GUESS_V}",
              "",
              "* selector as in the clock transmitter, even input high, odd input low"]
    lines += clock_pair("ck", "ck", "ckb", period, CLOCK_LOW, CLOCK_HIGH, EDGE_PS, ramp=True)
    lines += ["Xsel vddsel 0 vcmtx vddtx 0 0 vddtx ck ckb q qb cmlsel2",
              "Xconv vddtx 0 q qb cmos cml2cmos",
              wire("ck", "len_txclk"), wire("ckb", "len_txclk"),
              wire("q", "len_sel_conv"), wire("qb", "len_sel_conv"),
              wire("cmos", "len_conv_drv")]
    probes = ["v(ck)", "v(ckb)", "v(q)", "v(qb)", "i(vsel)"]
    lines += transient(1, end, probes, datafile, "selector transient done")
    return "\n".join(lines) + "\n", probes, end


def settled_swing(t, q, qb, period, start, count):
    """Smallest single-ended swing of q and qb over count whole periods from
    start, each period's swing its highest level less its lowest. The two
    outputs must cross exactly twice in every period (a 1010 pattern)."""
    t, q, qb = (np.asarray(values, dtype=float) for values in (t, q, qb))
    if not (t.size == q.size == qb.size) or t.size < 2:
        raise BlockError(f"selector waves of {t.size}, {q.size} and {qb.size} samples")
    if not np.all(np.isfinite(q)) or not np.all(np.isfinite(qb)):
        raise BlockError("selector waves hold NaN or infinite values")
    if count < 1 or t[0] > start or t[-1] < start + count * period - 1e-6 * period:
        raise BlockError(f"selector waves span {t[0]:.1f} to {t[-1]:.1f} ps, not "
                         f"{count} periods from {start:.1f} ps")
    swings = {"q": [], "qb": []}
    for k in range(count):
        begin, stop = start + k * period, start + (k + 1) * period
        inside = (t >= begin) & (t <= stop)
        if np.count_nonzero(inside) < 8:
            raise BlockError(f"period {k} of the selector window holds too few samples")
        times, _ = lanemeas.crossings(t, q - qb, 0.0, begin, stop)
        if times.size != 2:
            raise BlockError(f"q and qb cross {times.size} times in period {k} of the "
                             f"selector window, not twice")
        for name, wave in (("q", q), ("qb", qb)):
            swings[name].append(float(np.max(wave[inside]) - np.min(wave[inside])))
    swing_q, swing_qb = min(swings["q"]), min(swings["qb"])
    return {"swing_q_v": swing_q, "swing_qb_v": swing_qb,
            "selector_swing_v": min(swing_q, swing_qb),
            "common_mode_v": float(np.mean((q + qb)[(t >= start)]) / 2)}


def selector_swing(env, workdir):
    """Single-ended output swing of the selector and its supply current."""
    period = env["period_ps"]
    text, probes, end = selector_deck(env, "selector.dat")
    cpu = run_ngspice(workdir, "selector", text, "selector transient done")
    data = load_waves(workdir, "selector.dat", probes, end)
    t = data["time"]
    start = (SELECTOR_SPAN - SELECTOR_READ) * period
    result = settled_swing(t, data["v(q)"], data["v(qb)"], period, start, SELECTOR_READ)
    window = t >= start
    current = -float(np.trapezoid(data["i(vsel)"][window], t[window]) / (t[window][-1] - start))
    result.update({"selector_current_a": current, "cpu_s": cpu})
    return result


# ----------------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------------

def sampler_copies(env, count):
    """count samplers, cmlsamp_0 to cmlsamp_{count - 1}, each with its own
    renamed master and slave latch, as clockbench.sampler_copies names them."""
    try:
        copies = clockbench.sampler_copies(Path(env["netlist"]).read_text(),
                                           [str(index) for index in range(count)],
                                           env["netlist"])
    except clockbench.ClockError as error:
        raise BlockError(str(error)) from error
    return "".join("".join(latch for _, _, latch in latches) + sampler
                   for sampler, latches in copies)


def sampler_clock_sources(name, period, swing, vdd):
    """The samplers' clock pair at the pins' swing, with the bench's CML
    clock edges, rising crossings on whole periods."""
    # The sampler benches resolve an instant to their sweep step and an
    # offset to their ramp step only. With the smooth clock a falling
    # instant moved by a whole step (1 ps) at ff_hot with doubled wires and
    # four of the 16 offsets by one step at tt, so they keep the ramp clock.
    return ramp_clock_sources(name, period, vdd - swing, vdd, EDGE_PS)


def sampler_clock(name, plus, minus, period, swing, vdd):
    """The same clock pair through 50 ohm into plus and minus."""
    return sampler_clock_sources(name, period, swing, vdd) + [
        f"R{name}p {name}p_src {plus} 50", f"R{name}n {name}n_src {minus} 50"]


def one_sampler_deck(env, title, data, vref, clock_swing, end, probes, datafile, marker):
    """One sampler on its bias, its line driven through 50 ohm by the data
    source lines (node data_src), the reference and the pins' clock, in
    0.5 ps steps to end."""
    lines = header(env, title, [env["netlist"]])
    lines += [sampler_copies(env, 1), "",
              "Vsamp vddsamp 0 {vdd}",
              f"Ibias vddsamp ibias {IBIAS_A}", "Xbias vddsamp 0 ibias vcm vlatch biasgen",
              SAMPLER_NODESET]
    lines += data + ["Rdata data_src line 50"]
    lines += refnet.lines(vref, 1)
    lines += sampler_clock("ck", "ck", "ckb", env["period_ps"], clock_swing, env["vdd"])
    lines += ["Xsamp vddsamp 0 vlatch line vref ck ckb q qb cmlsamp_0",
              f".tran 0.5p {end:.1f}p 0 0.5p",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(probes), "run",
              f"wrdata {datafile} " + " ".join(probes),
              f"echo {marker}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def aperture_deck(env, clock_swing, vref, low, swing, rx_edge, datafile):
    period = env["period_ps"]
    offsets = np.arange(APERTURE_EARLY, APERTURE_LATE + APERTURE_STEP / 2, APERTURE_STEP)
    ramp = rx_edge / 0.6
    crossing_fraction = (vref - low) / swing
    levels, times = [], []
    level = 0
    for index, offset in enumerate(np.repeat(offsets, 2)):
        edge = (APERTURE_FIRST + index) * period
        level = 1 - level
        times.append(edge + offset - crossing_fraction * ramp if level else
                     edge + offset - (1 - crossing_fraction) * ramp)
        levels.append(low + swing * level)
    end = (APERTURE_FIRST + len(times)) * period
    points = [(0.0, low)]
    current = low
    for time, target in zip(times, levels):
        points += [(time, current), (time + ramp, target)]
        current = target
    probes = ["v(line)", "v(vref)", "v(ck)", "v(ckb)", "v(q)", "v(qb)"]
    # a linear ramp with the received edge's 20-80 % time, as the model takes it
    data = [f"Vdata data_src 0 PWL({pwl(points)})"]
    text = one_sampler_deck(env, "sampler aperture", data, vref, clock_swing, end, probes,
                            datafile, "aperture transient done")
    return text, probes, end, len(times)


def flip_point(offsets, held):
    """Offset at which the held decision changes from the new value to the
    old one: the zero crossing of held (positive for the new value) between
    the last new decision and the first old one after it."""
    order = np.argsort(offsets)
    offsets, held = np.asarray(offsets, float)[order], np.asarray(held, float)[order]
    new = held > 0
    if not new.any() or new.all():
        raise BlockError(f"the sampler decision does not change over the sweep from "
                         f"{offsets[0]:.1f} to {offsets[-1]:.1f} ps")
    after_new = ~new & (np.cumsum(new) > 0)
    if not after_new.any():
        raise BlockError("the sampler decides the old value before the new one in the sweep")
    old = int(np.flatnonzero(after_new)[0])
    last = old - 1
    return float(offsets[last] + held[last] * (offsets[old] - offsets[last])
                 / (held[last] - held[old]))


def sampler_aperture(env, workdir, clock_swing, vref, low, swing, rx_edge):
    """Decision instants of the sampler for rising and falling data against
    its clock, and the width of its weak decisions."""
    period = env["period_ps"]
    text, probes, end, count = aperture_deck(env, clock_swing, vref, low, swing, rx_edge,
                                             "aperture.dat")
    cpu = run_ngspice(workdir, "aperture", text, "aperture transient done")
    data = load_waves(workdir, "aperture.dat", probes, end)
    t = data["time"]
    clock = data["v(ck)"] - data["v(ckb)"]
    line = data["v(line)"] - data["v(vref)"]
    output = data["v(q)"] - data["v(qb)"]
    results = {1: ([], []), 0: ([], [])}
    for index in range(count):
        edge = (APERTURE_FIRST + index) * period
        clock_time = first_crossing(t, clock, 0.0, edge - period / 4, edge + period / 4,
                                    "sampler clock")
        times, directions = lanemeas.crossings(t, line, 0.0, edge + APERTURE_EARLY - 5.0,
                                               edge + APERTURE_LATE + 5.0)
        if times.size != 1:
            raise BlockError(f"data edge {index}: {times.size} crossings near the clock edge")
        direction = 1 if directions[0] > 0 else 0
        held = float(np.interp(clock_time + READ_AFTER_PS, t, output))
        offsets, signed = results[direction]
        offsets.append(float(times[0] - clock_time))
        signed.append(held if direction else -held)
    full = float(np.median(np.abs(np.concatenate([results[1][1], results[0][1]]))))
    flips, weak = [], []
    for direction in (1, 0):
        offsets, signed = results[direction]
        flips.append(flip_point(offsets, signed))
        weak += [o for o, s in zip(offsets, signed) if abs(s) < APERTURE_WEAK * full]
    width = (max(weak) - min(weak) + APERTURE_STEP) if weak else APERTURE_STEP
    return {"aperture_ps": float(np.mean(flips)),
            "aperture_split_ps": float((flips[0] - flips[1]) / 2), "aperture_rise_ps": flips[0],
            "aperture_fall_ps": flips[1], "aperture_width_ps": float(width),
            "sampler_swing_v": full, "cpu_s": cpu}


def latch_deck(env, clock_swing, vref, low, swing, datafile):
    """One sampler whose line carries LATCH_BITS, a bit a clock period, each
    settled before the master tracks it."""
    period = env["period_ps"]
    edges = [(LATCH_FIRST + k) * period for k in range(len(LATCH_BITS))]
    levels = [low + swing * bit for bit in LATCH_BITS]
    times = [edge - (1 - LATCH_EDGE) * period for edge in edges]
    points = [(0.0, levels[0])]
    for time, level, before in zip(times, levels, levels[:1] + levels):
        if level != before:
            points += [(time, before), (time + EDGE_PS, level)]
    data = [f"Vdata data_src 0 PWL({pwl(points)})"]
    end = edges[-1] + period
    probes = ["v(line)", "v(vref)", "v(ck)", "v(ckb)", "v(xsamp.master)", "v(xsamp.masterb)"]
    text = one_sampler_deck(env, "master latch swing", data, vref, clock_swing, end, probes,
                            datafile, "latch transient done")
    return text, probes, end, edges


def held_swing(t, clock, master, masterb, bits, edges, period):
    """Smallest single-ended swing of the master's outputs while they hold.

    Each output is read LATCH_READ periods after each rising clock crossing
    near edges. Its swing is its lowest high level less its highest low
    level, where master is high for a 1 and masterb for a 0."""
    arrays = [np.asarray(values, dtype=float) for values in (t, clock, master, masterb)]
    if len({array.size for array in arrays}) != 1 or arrays[0].size < 2:
        raise BlockError("latch waveforms are empty or of unequal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise BlockError("latch waveforms hold a value that is not finite")
    bits = [int(bit) for bit in bits]
    if len(bits) != len(edges) or set(bits) != {0, 1}:
        raise BlockError(f"need both bit values, one an edge; got {bits} for {len(edges)} edges")
    t, clock, master, masterb = arrays
    if edges[0] - period / 4 < t[0] or edges[-1] + LATCH_READ * period + period / 4 > t[-1]:
        raise BlockError(f"latch waveforms from {t[0]:.1f} to {t[-1]:.1f} ps do not cover "
                         f"the reads of the edges at {edges[0]:.1f} to {edges[-1]:.1f} ps")
    reads = []
    for edge in edges:
        times, directions = lanemeas.crossings(t, clock, 0.0, edge - period / 4,
                                               edge + period / 4)
        rising = times[directions > 0]
        if rising.size == 0:
            raise BlockError(f"latch clock: no rising crossing within a quarter period "
                             f"of {edge:.1f} ps")
        reads.append(float(rising[0]) + LATCH_READ * period)
    high = np.interp(reads, t, master)
    low = np.interp(reads, t, masterb)
    ones = np.array(bits) == 1
    wrong = [k for k, bit in enumerate(bits) if (high[k] > low[k]) != bool(bit)]
    if wrong:
        raise BlockError(f"the master holds the wrong value for bits {wrong}")
    swings = {"master": float(high[ones].min() - high[~ones].max()),
              "masterb": float(low[~ones].min() - low[ones].max())}
    return {"latch_swing_v": min(swings.values()), "latch_swing_master_v": swings["master"],
            "latch_swing_masterb_v": swings["masterb"]}


def latch_swing(env, workdir, clock_swing, vref, low, swing):
    """The master latch's held single-ended swing at the pins' clock swing."""
    text, probes, end, edges = latch_deck(env, clock_swing, vref, low, swing, "latch.dat")
    cpu = run_ngspice(workdir, "latch", text, "latch transient done")
    data = load_waves(workdir, "latch.dat", probes, end)
    figures = held_swing(data["time"], data["v(ck)"] - data["v(ckb)"], data["v(xsamp.master)"],
                         data["v(xsamp.masterb)"], LATCH_BITS, edges, env["period_ps"])
    figures["cpu_s"] = cpu
    return figures


def group_keep(group):
    """The mismatch.apply keep function that draws on one OFFSET_GROUPS
    entry alone, None for every device."""
    if group is None:
        return None
    if group not in OFFSET_GROUPS:
        raise BlockError(f"no offset group {group}; groups are {', '.join(OFFSET_GROUPS)}")
    role, devices = OFFSET_GROUPS[group]

    # the samplers instance mismatch.apply's copies ({latch}__{sampler}__X{role}),
    # not the renamed latches that they are copied from
    def keep(subckt, instance):
        if not re.search(rf"_\d+_{role}__cmlsamp_\d+__X{role}$", subckt, re.IGNORECASE):
            return False
        return devices is None or instance.upper() in devices
    return keep


def ramp_levels():
    """The offset ramp's levels about the reference, rising. It moves in fine
    steps within OFFSET_FINE_V, about 4.5 sigma of the offsets at tt and
    ss_hot, and in coarse steps beyond, where an outlier is still found but
    to a coarser step. This takes a third fewer periods than fine steps
    over the whole range."""
    count = int(round(OFFSET_FINE_V / OFFSET_STEP_V))
    fine = [k * OFFSET_STEP_V for k in range(-count, count + 1)]
    count = int(round((OFFSET_RANGE_V - OFFSET_FINE_V) / OFFSET_COARSE_V))
    outer = [OFFSET_FINE_V + k * OFFSET_COARSE_V for k in range(1, count + 1)]
    return [-level for level in reversed(outer)] + fine + outer


def offset_deck(env, clock_swing, vref, seed, datafile, group=None):
    vdd = env["vdd"]
    period = env["period_ps"]
    ramp = ramp_levels()
    steps_each = len(ramp) - 1
    first = APERTURE_FIRST
    # the line moves half a period after each decision, one step a period
    levels, times = [], []
    for k in range(2 * steps_each + 1):
        position = k if k <= steps_each else 2 * steps_each - k
        times.append((first + k) * period + period / 2)
        levels.append(vref + ramp[position])
    end = (first + 2 * steps_each + 1) * period
    samplers, count = mismatch.apply(sampler_copies(env, OFFSET_SAMPLERS), seed,
                                     env["vt_sigma_1fin"], keep=group_keep(group))
    drawn = f", {group} alone" if group else ""
    lines = header(env, f"sampler offset, mismatch seed {seed}{drawn}", [env["netlist"]])
    lines += [samplers, "",
              "Vsamp vddsamp 0 {vdd}",
              f"Ibias vddsamp ibias {IBIAS_A}", "Xbias vddsamp 0 ibias vcm vlatch biasgen", SAMPLER_NODESET,
              ""]
    lines += level_source("data", "line", vref - OFFSET_RANGE_V, levels, times, OFFSET_EDGE_PS,
                          smooth.tau_same_1090(OFFSET_EDGE_PS))
    lines += refnet.lines(vref, OFFSET_SAMPLERS)
    lines += sampler_clock_sources("ck", period, clock_swing, vdd)
    probes = ["v(line)", "v(vref)"]
    for index in range(OFFSET_SAMPLERS):
        lines += [f"Rd{index} line d{index} 50",
                  f"Rck{index} ckp_src ck{index} 50", f"Rckb{index} ckn_src ckb{index} 50",
                  f"Xsamp{index} vddsamp 0 vlatch d{index} vref ck{index} ckb{index} "
                  f"q{index} qb{index} cmlsamp_{index}"]
        probes += [f"v(q{index})", f"v(qb{index})"]
    lines += [f".tran 1p {end:.1f}p 0 1p",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(probes), "run",
              f"wrdata {datafile} " + " ".join(probes),
              "echo offset transient done", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, end, steps_each, count


def three_sigma(values):
    """max(|mean + 3 sigma|, |mean - 3 sigma|), sigma of the sample."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BlockError(f"need at least two finite values, got {values.tolist()}")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


def ramp_threshold(line, decisions):
    """Input at which a ramped sampler changes its decision.

    Decisions are 1 above the threshold whichever way the line ramps. The
    count of ones places it, so a single stray decision moves it by one
    step only.
    """
    decisions = np.asarray(decisions, dtype=bool)
    line = np.asarray(line, dtype=float)
    ones = int(np.count_nonzero(decisions))
    if ones in (0, decisions.size):
        return None
    order = np.argsort(line)
    below = order[decisions.size - ones - 1]
    above = order[decisions.size - ones]
    return float((line[below] + line[above]) / 2)


def sampler_offset(env, workdir, clock_swing, vref, seed=OFFSET_SEED, group=None):
    """Input offsets of OFFSET_SAMPLERS samplers, each with its own draw, on
    every device or on one OFFSET_GROUPS entry."""
    period = env["period_ps"]
    text, probes, end, steps_each, devices = offset_deck(env, clock_swing, vref, seed,
                                                         "offset.dat", group)
    cpu = run_ngspice(workdir, "offset", text, "offset transient done")
    data = load_waves(workdir, "offset.dat", probes, end)
    t = data["time"]
    line = data["v(line)"] - data["v(vref)"]
    first = APERTURE_FIRST
    edges = [(first + k) * period for k in range(2 * steps_each + 1)]
    inputs = np.interp(edges, t, line)
    offsets, clipped = [], 0
    for index in range(OFFSET_SAMPLERS):
        output = data[f"v(q{index})"] - data[f"v(qb{index})"]
        decisions = np.interp(np.array(edges) + READ_AFTER_PS, t, output) > 0
        up = ramp_threshold(inputs[:steps_each + 1], decisions[:steps_each + 1])
        down = ramp_threshold(inputs[steps_each:], decisions[steps_each:])
        if up is None or down is None:
            clipped += 1
            level = OFFSET_RANGE_V if not decisions.any() else -OFFSET_RANGE_V
            up = down = level
        offsets.append((up + down) / 2)
    return {"offsets_v": offsets, "offset_3sigma_v": three_sigma(offsets),
            "offset_clipped": clipped, "offset_devices": devices,
            "offset_sigma_device_v": env["vt_sigma_1fin"], "cpu_s": cpu}


# ----------------------------------------------------------------------------
# Clock path
# ----------------------------------------------------------------------------

def clock_figures(env, workdir):
    """Code table and duty-cycle error from the clock path benches."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        table = clockbench.code_table(env, str(Path(workdir) / "codes"))
        errors = clockbench.duty_cycle_errors(env, str(Path(workdir) / "dcd"), DCD_SEEDS,
                                              [DCD_CODE])
    except clockbench.ClockError as error:
        raise BlockError(f"clock path: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    delay = [float(value) for value in table.delay_ps]
    swing = [float(value) for value in table.swing_v]
    values = errors[DCD_CODE]
    if len(delay) != CODES or len(swing) != CODES:
        raise BlockError(f"code table holds {len(delay)} delays and {len(swing)} swings")
    if len(values) != len(DCD_SEEDS):
        raise BlockError(f"{len(values)} duty-cycle errors for {len(DCD_SEEDS)} seeds")
    return {"delay_ps": delay, "clock_swing_v": swing,
            "dcd_ps": [float(value) for value in values],
            "dcd_3sigma_ps": float(clockbench.dcd_3sigma(values)),
            "cpu_s": after.ru_utime - before.ru_utime}


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_params(path, env, figures, shifts=(0, 0), note=None):
    """The model's parameter file, format 1."""
    channel = figures["channel"]
    sampler = figures["aperture"]
    clock = figures["clock"]
    offset = figures["offset"]
    tau = grid()
    first = note or (f"# generated by benches/model.py at corner {env['corner']}; do not edit")
    lines = [first,
             "format 1",
             f"corner {env['corner']}"]
    scalars = [("ui_ps", env["ui_ps"]), ("vdd_v", env["vdd"]),
               ("vref_v", channel["vref_v"]), ("low_v", channel["low_v"]),
               ("swing_v", channel["swing_v"]), ("edge_ps", channel["edge_ps"]),
               ("aggressor_ui", env["aggressor_ui"]),
               ("clock_skew_ps", channel["clock_skew_ps"]),
               ("aperture_ps", sampler["aperture_ps"]),
               ("aperture_split_ps", sampler["aperture_split_ps"]),
               ("aperture_width_ps", sampler["aperture_width_ps"]),
               ("offset_3sigma_v", offset["offset_3sigma_v"]),
               ("dcd_3sigma_ps", clock["dcd_3sigma_ps"]),
               ("rj_rms_ps", env["rj_rms_ps"]), ("ber", BER),
               ("step_ps", RESPONSE_STEP), ("start_ps", float(tau[0])),
               ("samples", len(tau)), ("shift_a", shifts[0]), ("shift_b", shifts[1])]
    width = max(len(name) for name, _ in scalars)
    for name, value in scalars:
        if isinstance(value, int):
            lines.append(f"{name:<{width}} {value}")
        else:
            lines.append(f"{name:<{width}} {value:.6g}")
    for key, values in (("victim_rise", channel["rise"]), ("victim_fall", channel["fall"]),
                        ("fext_a", channel["fext_a"]), ("fext_b", channel["fext_b"])):
        lines += [f"{key} {k} {v:.6e}" for k, v in enumerate(values)]
    lines += [f"delay_ps {k} {v:.4f}" for k, v in enumerate(clock["delay_ps"])]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# All block benches at one corner
# ----------------------------------------------------------------------------

def run_blocks(env, workdir, clock=None):
    """Every block bench at the corner. clock, if given, stands in for the
    clock path benches (a dict as clock_figures returns)."""
    workdir = Path(workdir)
    try:
        driver = drivercal.calibrate(env["header"], [env["netlist"]], env["vdd"],
                                     workdir / "driver")
    except drivercal.CalibrationError as error:
        raise BlockError(f"driver calibration: {error}") from error
    figures = {"driver": driver,
               "channel": channel_responses(env, workdir / "channel", driver["code"])}
    figures["clock"] = clock if clock is not None else clock_figures(env, workdir / "clock")
    swing = float(np.median(figures["clock"]["clock_swing_v"]))
    channel = figures["channel"]
    figures["aperture"] = sampler_aperture(env, workdir / "aperture", swing, channel["vref_v"],
                                           channel["low_v"], channel["swing_v"],
                                           channel["rx_edge_ps"])
    figures["latch"] = latch_swing(env, workdir / "latch", swing, channel["vref_v"],
                                   channel["low_v"], channel["swing_v"])
    figures["offset"] = sampler_offset(env, workdir / "offset", swing, channel["vref_v"])
    figures["selector"] = selector_swing(env, workdir / "selector")
    figures["cpu_s"] = sum(figures[k]["cpu_s"] for k in ("driver", "channel", "clock",
                                                         "aperture", "latch", "offset",
                                                         "selector"))
    return figures
