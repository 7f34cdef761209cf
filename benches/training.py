# ----------------------------------------------------------------------------
# training.py  Link training of both dies around the lane model
# ----------------------------------------------------------------------------
"""run_training() trains the transmit and receive die logic around the lane
model, with one lane open so that it is repaired, and returns the status,
the codes and the lanes in use. It writes codes.txt in the work folder and,
when asked, the sweep trace.

The run uses the Verilator bench that make builds in build/logic when the
digest beside it matches the present sources, the Verilator version and the
options. Any other digest, a garbled one included, is not trusted, and the
bench is then compiled in the work folder, which costs about 60 s. The first
line of training.log names the bench used. Icarus can still be asked for and
gives the same codes, but it takes 90 to 130 s a run, nearly all of it in the
model's word path."""

import hashlib
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ["model/cerd2d_model_pkg.sv", "model/cerd2d_eye_pkg.sv", "model/cerd2d_margin_pkg.sv",
         "model/lane_channel.sv"]
BENCH = "benches/logic/link_bench.sv"
PREBUILT = ROOT / "build" / "logic"
BINARY = "link_bench"
DIGEST = "link_bench.digest"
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


def run(command, cwd, log, note=None):
    """Run a tool, keep its output in log, raise unless it exits 0."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise TrainingError(f"{command[0]}: {error}") from error
    header = f"{note}\n" if note else ""
    pathlib.Path(log).write_text(header + done.stdout + done.stderr)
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
    binary = build / BINARY
    if not binary.is_file():
        build.mkdir(parents=True, exist_ok=True)
        run(["verilator"] + VERILATOR_OPTIONS + ["-Mdir", str(build), "-o", BINARY]
            + bench_sources(), build, build / "verilator.log")
        if not binary.is_file():
            raise TrainingError("Verilator built no bench binary")
    return [str(binary)]


# ----------------------------------------------------------------------------
# Prebuilt bench
# ----------------------------------------------------------------------------

DIGEST_LINE = re.compile(r"^(verilator|options) \S.*$|^(source|binary) [0-9a-f]{64} \S+$")


def file_hash(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def verilator_version():
    try:
        done = subprocess.run(["verilator", "--version"], capture_output=True, text=True)
    except OSError as error:
        raise TrainingError(f"verilator: {error}") from error
    version = done.stdout.strip()
    if done.returncode != 0 or not version.startswith("Verilator "):
        raise TrainingError(f"verilator --version gave '{version}'")
    return version


def source_digest(root=None):
    """Digest lines of the bench sources by content, with the tool and options."""
    root = pathlib.Path(root or ROOT).resolve()
    lines = [f"verilator {verilator_version()}", "options " + " ".join(VERILATOR_OPTIONS)]
    for name in bench_sources(root):
        path = pathlib.Path(name)
        lines.append(f"source {file_hash(path)} {path.relative_to(root).as_posix()}")
    return lines


def expected_digest(folder, root=None):
    """Digest lines of the sources and of the binary now in folder."""
    binary = pathlib.Path(folder) / BINARY
    return source_digest(root) + [f"binary {file_hash(binary)} {BINARY}"]


def prebuilt_bench(folder=None, root=None):
    """The prebuilt binary and None when its digest matches, else None and
    the reason."""
    folder = pathlib.Path(folder or PREBUILT)
    binary, digest = folder / BINARY, folder / DIGEST
    if not binary.is_file():
        return None, f"no prebuilt {binary}"
    try:
        found = digest.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        return None, f"digest {digest} unreadable: {error}"
    for number, line in enumerate(found, 1):
        if not DIGEST_LINE.match(line):
            return None, f"digest {digest} garbled at line {number}"
    expected = expected_digest(folder, root)
    if found != expected:
        stale = [line for line in expected if line not in found]
        first = stale[0] if stale else "lines out of order or repeated"
        return None, f"digest {digest} does not match ({first})"
    return binary, None


def build_prebuilt(folder=None, root=None):
    """Build the bench into folder with its digest, unless the digest there
    already matches the sources; make calls this."""
    folder = pathlib.Path(folder or PREBUILT).resolve()
    binary, reason = prebuilt_bench(folder, root)
    if binary is not None:
        (folder / DIGEST).touch()
        return f"prebuilt {binary} matches its sources, kept"

    # the old digest goes first, so a failed build leaves nothing to trust
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DIGEST).unlink(missing_ok=True)
    (folder / BINARY).unlink(missing_ok=True)
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    objects.mkdir()
    before = source_digest(root)
    root = pathlib.Path(root or ROOT).resolve()
    run(["verilator"] + VERILATOR_OPTIONS + ["-Mdir", str(objects), "-o", BINARY]
        + bench_sources(root), objects, folder / "verilator.log")
    if not (objects / BINARY).is_file():
        raise TrainingError("Verilator built no bench binary")
    if source_digest(root) != before:
        raise TrainingError("bench sources changed during the build, run make again")

    # Keep only the binary, because the objects take about 150 MB and
    # signoff copies the build folder for every planted fault.
    shutil.move(str(objects / BINARY), str(folder / BINARY))
    shutil.rmtree(objects)
    (folder / DIGEST).write_text("\n".join(expected_digest(folder, root)) + "\n")
    return f"built {folder / BINARY} ({reason})"


def verilator_bench(workdir):
    """The prebuilt bench when its digest matches, else a build in workdir;
    returns the run command and a line naming the bench used."""
    binary, reason = prebuilt_bench()
    if binary is not None:
        return [str(binary)], f"bench: prebuilt {binary}, digest matches"
    command = compile_verilator(workdir)
    return command, f"bench: compiled in {pathlib.Path(workdir) / 'verilator'}, {reason}"


def compile_bench(workdir, simulator):
    if simulator == "verilator":
        return verilator_bench(workdir)
    if simulator == "icarus":
        return compile_icarus(workdir), "bench: Icarus, compiled in the work folder"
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
                 simulator="verilator", offset_v=0.0, second_failed_lane=-1):
    """Train both dies around the model with the parameter file, every
    sampler at offset_v volts and the named lanes open (-1 for none), and
    return status, cause, codes, in_use, skews_ps and the bench's failed
    checks."""
    params = pathlib.Path(params_file).resolve()
    if not params.is_file():
        raise TrainingError(f"no parameter file {params}")
    for lane in (failed_lane, second_failed_lane):
        if not -1 <= int(lane) < LANES:
            raise TrainingError(f"failed lane {lane} is not a lane")
    if int(failed_lane) == int(second_failed_lane) != -1:
        raise TrainingError(f"lane {failed_lane} named twice as failed")
    if not (isinstance(offset_v, (int, float)) and abs(offset_v) < 0.5):
        raise TrainingError(f"sampler offset {offset_v!r} V is not a small number")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    command, bench = compile_bench(workdir, simulator)
    codes = workdir / "codes.txt"
    if codes.exists():
        codes.unlink()
    command += ["+case=training", f"+params={params}",
               f"+seed={int(seed)}", f"+failed_lane={int(failed_lane)}",
               f"+second_failed_lane={int(second_failed_lane)}", f"+codes={codes}",
               f"+offset_v={float(offset_v):.6e}"]
    if trace_file is not None:
        command.append(f"+trace={pathlib.Path(trace_file).resolve()}")
    text = run(command, workdir, workdir / "training.log", note=bench)
    if "fatal" in text.lower():
        raise TrainingError("the bench stopped on a fatal error, see training.log")
    result = parse_codes(codes)
    result["failed_checks"] = parse_result(text, "training")["failures"]
    result["bench"] = bench
    return result


if __name__ == "__main__":
    import sys
    if len(sys.argv) == 3 and sys.argv[1] == "--build":
        try:
            print(build_prebuilt(sys.argv[2]))
        except TrainingError as error:
            sys.exit(f"training: {error}")
        sys.exit(0)
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: training.py PARAMS WORKDIR [verilator|icarus]\n"
                 "       training.py --build FOLDER")
    result = run_training(sys.argv[1], sys.argv[2],
                          simulator=sys.argv[3] if len(sys.argv) == 4 else "verilator")
    print(result["bench"])
    print(result["status"], result["cause"])
    for lane in range(LANES):
        print(lane, result["codes"][lane], lane in result["in_use"], result["skews_ps"][lane])
