# ----------------------------------------------------------------------------
# offsetgroups.py  Sampler offset with mismatch on one device group
# ----------------------------------------------------------------------------
"""Runs the model's offset deck once with every device drawn and once for
each group of modelblocks.OFFSET_GROUPS, at the corner in the SIGNOFF_*
variables and the clock swing given, and prints the 3-sigma offsets.

    python3 benches/offsetgroups.py CLOCK_SWING_V [GROUP ...]"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelblocks   # noqa: E402


def parse(arguments):
    """(clock swing, groups) from the command line."""
    if not arguments:
        raise modelblocks.BlockError("usage: offsetgroups.py CLOCK_SWING_V [GROUP ...]")
    try:
        swing = float(arguments[0])
    except ValueError:
        raise modelblocks.BlockError(f"clock swing '{arguments[0]}' is not a number") from None
    if not 0 < swing < 1:
        raise modelblocks.BlockError(f"clock swing {swing} V is not between 0 and 1 V")
    groups = arguments[1:] or list(modelblocks.OFFSET_GROUPS)
    for group in groups:
        modelblocks.group_keep(group)
    return swing, groups


def main(arguments):
    swing, groups = parse(arguments)
    env = modelblocks.corner_env()
    workdir = Path(env["dir"]) / "offsetgroups"
    cpu = 0.0
    for group in [None] + groups:
        result = modelblocks.sampler_offset(env, workdir / (group or "all"), swing, group=group)
        cpu += result["cpu_s"]
        name = group or "all"
        print(f"offset_{name}_3sigma_mv = {result['offset_3sigma_v'] * 1e3:.2f}")
        print(f"offset_{name}_mean_mv = {sum(result['offsets_v']) / len(result['offsets_v']) * 1e3:.2f}")
        print(f"# {name}: {result['offset_devices']} devices drawn, "
              f"{result['offset_clipped']} samplers clipped")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (modelblocks.BlockError, modelblocks.mismatch.MismatchError,
            modelblocks.lanemeas.MeasureError) as error:
        print(f"offsetgroups: {error}", file=sys.stderr)
        sys.exit(1)
