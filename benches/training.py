# ----------------------------------------------------------------------------
# training.py  Link training of both dies around the lane model
# ----------------------------------------------------------------------------
"""run_training() trains the transmit and receive die logic around the lane
model, with one lane open so that it is repaired, and returns the status,
the codes and the lanes in use. It writes codes.txt in the work folder and,
when asked, the sweep trace.

The run is compiled by Icarus unless Verilator is asked for. Both give the
same codes. Icarus took 90 to 128 s at each corner tried, nearly all of
it in the model's word path, and Verilator 38 s, nearly all of it compiling."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ["model/cerd2d_model_pkg.sv", "model/cerd2d_eye_pkg.sv", "model/lane_channel.sv"]
BENCH = "benches/logic/link_bench.sv"
LANES = 18
DATA_LANES = 16

RESULT = re.compile(r"^result (\S+) checks (\d+) failures (\d+) unknown (\d+)$")
STATUS = re.compile(r"^status (LINKUP|FAIL) (\S+)$")
LANE = re.compile(r"^lane (\d+) (\d+) ([01]) (-?\d+(?:\.\d+)?)$")


class TrainingError(Exception):
    """The training run cannot give a result."""


# ----------------------------------------------------------------------------
# Sources and builds
# ----------------------------------------------------------------------------

def rtl_sources(root=ROOT):
    """The package first, then every other RTL file in name order."""
    rtl = pathlib.Path(root) / "rtl"
    package = rtl / "cerd2d_pkg.sv"
    others = sorted(p for p in rtl.glob("*.sv") if p != package)
    files = [package] + others
    missing = [str(p) for p in files if not p.is_file()]
    if missing or not others:
        raise TrainingError(f"RTL sources missing: {missing or 'rtl/*.sv'}")
    return [str(p) for p in files]


def bench_sources(root=ROOT):
    files = [str(pathlib.Path(root) / name) for name in MODEL]
    files += rtl_sources(root)
    files.append(str(pathlib.Path(root) / BENCH))
    for name in files:
        if not pathlib.Path(name).is_file():
            raise TrainingError(f"source missing: {name}")
    return files


def run(command, cwd, log):
    """Run a tool, keep its output in log, raise unless it exits 0."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise TrainingError(f"{command[0]}: {error}") from error
    pathlib.Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise TrainingError(f"{command[0]} exited {done.returncode}: " + " | ".join(tail))
    return done.stdout


def compile_icarus(workdir):
    """Compile the bench once per work folder; return the run command."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "link_bench.vvp"
    if not image.is_file():
        run(["iverilog", "-g2012", "-o", str(image)] + bench_sources(),
            workdir, workdir / "iverilog.log")
    return ["vvp", "-n", str(image)]


# The model's loops are left rolled and its functions called, not inlined:
# unrolled, the 18 lane instances make about 50 MB of C++ and a compile of
# over a minute, for no gain in a run of under a second.
VERILATOR_OPTIONS = ["--binary", "-j", "1", "--timing", "--timescale", "1ps/1fs",
                     "-Wno-fatal", "-Wno-lint", "-Wno-style", "--unroll-count", "1",
                     "--unroll-stmts", "1", "-fno-inline", "--top-module", "link_bench"]


def compile_verilator(workdir):
    """Compile the bench once per work folder; return the run command."""
    build = pathlib.Path(workdir) / "verilator"
    binary = build / "link_bench"
    if not binary.is_file():
        build.mkdir(parents=True, exist_ok=True)
        run(["verilator"] + VERILATOR_OPTIONS + ["-Mdir", str(build), "-o", "link_bench"]
            + bench_sources(), build, build / "verilator.log")
        if not binary.is_file():
            raise TrainingError("Verilator built no bench binary")
    return [str(binary)]


def compile_bench(workdir, simulator):
    if simulator == "verilator":
        return compile_verilator(workdir)
    if simulator == "icarus":
        return compile_icarus(workdir)
    raise TrainingError(f"unknown simulator {simulator}")


def parse_result(text, name):
    """The bench's result line for a case: checks, failures, unknown bits."""
    found = [RESULT.match(line.strip()) for line in text.splitlines()]
    found = [m for m in found if m]
    if len(found) != 1:
        raise TrainingError(f"case {name}: {len(found)} result lines, expected one")
    match = found[0]
    if match.group(1) != name:
        raise TrainingError(f"case {name}: result line names {match.group(1)}")
    return {"checks": int(match.group(2)), "failures": int(match.group(3)),
            "unknown": int(match.group(4))}


# ----------------------------------------------------------------------------
# Codes file
# ----------------------------------------------------------------------------

def parse_codes(path):
    """Read codes.txt: a status line, then one line for each of the 18 lanes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrainingError(f"no codes file {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TrainingError(f"{path}: empty")
    status = STATUS.match(lines[0])
    if not status:
        raise TrainingError(f"{path}: bad status line '{lines[0]}'")
    codes, in_use, skews = {}, [], {}
    for line in lines[1:]:
        lane = LANE.match(line)
        if not lane:
            raise TrainingError(f"{path}: bad line '{line}'")
        physical, code = int(lane.group(1)), int(lane.group(2))
        if physical >= LANES or physical in codes or code > 63:
            raise TrainingError(f"{path}: bad lane or code in '{line}'")
        codes[physical] = code
        skews[physical] = float(lane.group(4))
        if lane.group(3) == "1":
            in_use.append(physical)
    if len(codes) != LANES:
        raise TrainingError(f"{path}: {len(codes)} lanes, expected {LANES}")
    if status.group(1) == "LINKUP" and len(in_use) != DATA_LANES:
        raise TrainingError(f"{path}: link up with {len(in_use)} lanes in use")
    return {"status": status.group(1), "cause": status.group(2), "codes": codes,
            "in_use": sorted(in_use), "skews_ps": skews}


# ----------------------------------------------------------------------------
# Training run
# ----------------------------------------------------------------------------

def run_training(params_file, workdir, seed=1, failed_lane=7, trace_file=None,
                 simulator="icarus"):
    """Train both dies around the model with the parameter file and return
    status, cause, codes, in_use, skews_ps and the bench's failed checks."""
    params = pathlib.Path(params_file).resolve()
    if not params.is_file():
        raise TrainingError(f"no parameter file {params}")
    if not -1 <= int(failed_lane) < LANES:
        raise TrainingError(f"failed lane {failed_lane} is not a lane")
    workdir = pathlib.Path(workdir).resolve()
    command = compile_bench(workdir, simulator)
    codes = workdir / "codes.txt"
    if codes.exists():
        codes.unlink()
    command += ["+case=training", f"+params={params}",
               f"+seed={int(seed)}", f"+failed_lane={int(failed_lane)}", f"+codes={codes}"]
    if trace_file is not None:
        command.append(f"+trace={pathlib.Path(trace_file).resolve()}")
    text = run(command, workdir, workdir / "training.log")
    if "fatal" in text.lower():
        raise TrainingError("the bench stopped on a fatal error, see training.log")
    result = parse_codes(codes)
    result["failed_checks"] = parse_result(text, "training")["failures"]
    return result


if __name__ == "__main__":
    import sys
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: training.py PARAMS WORKDIR [icarus|verilator]")
    result = run_training(sys.argv[1], sys.argv[2],
                          simulator=sys.argv[3] if len(sys.argv) == 4 else "icarus")
    print(result["status"], result["cause"])
    for lane in range(LANES):
        print(lane, result["codes"][lane], lane in result["in_use"], result["skews_ps"][lane])
