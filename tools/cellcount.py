# ----------------------------------------------------------------------------
# cellcount.py  asap7 cell count of the logic tops
# ----------------------------------------------------------------------------
"""Maps each named top to the kit's asap7 cells with flow/cells.tcl and
writes one line a top, ``cells TOP COUNT``, to the report file. The liberty files are those of the flow's CORNER = WC at the
regular threshold, unzipped from the platform into the build folder."""

import argparse
import gzip
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "cells.tcl"

# flip-flops first, as flow/cells.tcl maps them from the first file
LIBERTY = [
    "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib",
    "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz",
    "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz",
    "asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz",
    "asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz",
]
CELL_SUFFIX = "_ASAP7_75t_R"


class CellCountError(Exception):
    pass


# ----------------------------------------------------------------------------
# Liberty files
# ----------------------------------------------------------------------------

def kit_folder():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise CellCountError("FLOW_HOME is not set")
    return pathlib.Path(flow) / "platforms" / "asap7" / "lib" / "NLDM"


def unpack_liberty(folder):
    """Copies or unzips each liberty file that the folder lacks. A partial
    file is never left under the final name."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in LIBERTY:
        target = folder / name.removesuffix(".gz")
        if not target.is_file():
            source = kit_folder() / name
            if not source.is_file():
                raise CellCountError(f"no liberty file {source}")
            partial = target.with_suffix(".part")
            opener = gzip.open if name.endswith(".gz") else open
            with opener(source, "rb") as reader, open(partial, "wb") as writer:
                shutil.copyfileobj(reader, writer)
            partial.replace(target)
        paths.append(target)
    return paths


# ----------------------------------------------------------------------------
# Yosys statistics
# ----------------------------------------------------------------------------

def parse_stat(text, top):
    """Total cells of the top's section of a stat -liberty report. Every cell
    listed must be a kit cell and the listed counts must add up to the
    total."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.strip() == f"=== {top} ==="]
    if len(headers) != 1:
        raise CellCountError(f"{len(headers)} stat sections for {top}")

    total = None
    listed = 0
    area = False
    for line in lines[headers[0] + 1:]:
        if line.strip().startswith("==="):
            break
        if line.strip().startswith(f"Chip area for module '\\{top}':"):
            area = True
            break
        match = re.fullmatch(r"\s*(\d+)\s+(\S+)\s+cells", line)
        if match:
            if total is not None:
                raise CellCountError(f"two cell totals for {top}")
            total = int(match.group(1))
            continue
        if total is None or not line.strip():
            continue
        match = re.fullmatch(r"\s*(\d+)\s+(\S+)\s+(\S+)", line)
        if not match:
            raise CellCountError(f"{top}: unparsed stat line '{line.strip()}'")
        if not match.group(3).endswith(CELL_SUFFIX):
            raise CellCountError(f"{top}: {match.group(3)} is not an asap7 cell")
        listed += int(match.group(1))

    if total is None:
        raise CellCountError(f"no cell total for {top}")
    if not area:
        raise CellCountError(f"no chip area for {top}, so no liberty was read")
    if total == 0 or listed != total:
        raise CellCountError(f"{top}: {listed} cells listed against a total of {total}")
    return total


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def start(top, sources, liberty, work):
    report = work / f"{top}.stat"
    report.unlink(missing_ok=True)
    environment = dict(os.environ,
                       CELLS_TOP=top,
                       CELLS_SOURCES=" ".join(str(path) for path in sources),
                       CELLS_LIBERTY=" ".join(str(path) for path in liberty),
                       CELLS_REPORT=str(report))
    log = open(work / f"{top}.log", "w")
    process = subprocess.Popen(["yosys", "-q", "-c", str(SCRIPT)], env=environment,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log, report


def count_cells(tops, sources, liberty, work):
    """Runs every top at once and returns their counts in the order given."""
    work.mkdir(parents=True, exist_ok=True)
    runs = [start(top, sources, liberty, work) for top in tops]
    counts = {}
    errors = []
    for top, (process, log, report) in zip(tops, runs):
        code = process.wait()
        log.close()
        if code != 0:
            errors.append(f"yosys exited {code} on {top}, see {log.name}")
        elif not report.is_file():
            errors.append(f"no stat report for {top}")
        else:
            try:
                counts[top] = parse_stat(report.read_text(), top)
            except CellCountError as error:
                errors.append(str(error))
    if errors:
        raise CellCountError("; ".join(errors))
    return counts


def report_lines(counts, tops):
    missing = [top for top in tops if top not in counts]
    if missing:
        raise CellCountError(f"no count for {' '.join(missing)}")
    return [f"cells {top} {counts[top]}" for top in tops]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", action="append", required=True)
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build")
    parser.add_argument("--report", type=pathlib.Path, required=True)
    parser.add_argument("sources", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)

    args.report.unlink(missing_ok=True)
    try:
        liberty = unpack_liberty(args.build / "lib")
        counts = count_cells(args.top, args.sources, liberty, args.report.parent / "cells")
        lines = report_lines(counts, args.top)
    except CellCountError as error:
        print(f"cellcount.py: {error}", file=sys.stderr)
        return 1

    partial = args.report.with_suffix(".part")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
