# ----------------------------------------------------------------------------
# deskew.py  Deskew code table on the transistor clock path
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockbench  # noqa: E402
import spicerun    # noqa: E402


def figures(delays, swings):
    """Range, largest step, non-monotonic steps and swings of a code table."""
    if len(delays) != 64 or len(swings) != 64:
        raise clockbench.ClockError(f"table of {len(delays)} delays and {len(swings)} "
                                    f"swings, 64 of each needed")
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    return {"range_ps": delays[63] - delays[0],
            "max_step_ps": max(abs(step) for step in steps),
            "nonmonotonic_steps": sum(1 for step in steps if step <= 0),
            "swing_code63_v": swings[63],
            "swing_min_v": min(swings),
            "delay_code0_ps": delays[0],
            "delay_code63_ps": delays[63]}


def main():
    env = clockbench.corner_env()
    table = clockbench.code_table(env, Path(env["dir"]))
    for code, (delay, swing) in enumerate(zip(table.delay_ps, table.swing_v)):
        print(f"# code {code:2d}  delay {delay:8.3f} ps  swing {swing:.4f} V")
    for name, value in figures(table.delay_ps, table.swing_v).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {table.cpu_s:.1f}")
    print(f"bench_cpu_s = {spicerun.bench_cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except clockbench.ClockError as error:
        print(f"deskew: {error}", file=sys.stderr)
        sys.exit(1)
