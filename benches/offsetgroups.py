# ----------------------------------------------------------------------------
# offsetgroups.py  Sampler offset with mismatch on one device group
# ----------------------------------------------------------------------------
"""Runs the model's offset deck once with every device drawn and once for
each group of modelblocks.OFFSET_GROUPS, at the corner in the SIGNOFF_*
variables, with the clock swing and reference given, and prints the 3-sigma
offsets. The model bench prints the reference that it measured as vref_v.

    python3 benches/offsetgroups.py CLOCK_SWING_V REFERENCE_V [GROUP ...]"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelblocks   # noqa: E402


def parse(arguments):
    """(clock swing, reference, groups) from the command line."""
    if len(arguments) < 2:
        raise modelblocks.BlockError(
            "usage: offsetgroups.py CLOCK_SWING_V REFERENCE_V [GROUP ...]")
    values = []
    for text, what in zip(arguments[:2], ("clock swing", "reference")):
        try:
            value = float(text)
        except ValueError:
            raise modelblocks.BlockError(f"{what} '{text}' is not a number") from None
        if not 0 < value < 1:
            raise modelblocks.BlockError(f"{what} {value} V is not between 0 and 1 V")
        values.append(value)
    groups = arguments[2:] or list(modelblocks.OFFSET_GROUPS)
    for group in groups:
        modelblocks.group_keep(group)
    return values[0], values[1], groups


def main(arguments):
    swing, vref, groups = parse(arguments)
    env = modelblocks.corner_env()
    workdir = Path(env["dir"]) / "offsetgroups"
    cpu = 0.0
    for group in [None] + groups:
        result = modelblocks.sampler_offset(env, workdir / (group or "all"), swing, vref,
                                            group=group)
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
