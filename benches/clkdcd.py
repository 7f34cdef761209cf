# ----------------------------------------------------------------------------
# clkdcd.py  Clock duty-cycle error over threshold mismatch
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockbench  # noqa: E402
import spicerun    # noqa: E402

# Every FinFET of the clock path and of the four sampler latches gets a
# threshold offset of sigma vt_sigma_1fin / sqrt(nfin) (SIGNOFF_VT_SIGMA_1FIN),
# seeded, with no trim.
SEEDS = range(1, 31)
CODES = (63, 32, 0)      # the slowest to settle first, from the start


def main():
    env = clockbench.corner_env()
    cpu, drift = [], []

    def report(seed, errors, spread):
        values = " ".join(f"code {code} {value:+.3f}" for code, value in errors.items())
        print(f"# seed {seed:2d}: {values} ps, drift {spread:.3f} ps", flush=True)

    errors = clockbench.duty_cycle_errors(env, Path(env["dir"]), SEEDS, CODES, cpu, drift,
                                          report)
    figures = {code: clockbench.dcd_3sigma(values) for code, values in errors.items()}
    for code in CODES:
        values = errors[code]
        print(f"# code {code}: " + " ".join(f"{value:+.3f}" for value in values))
    for code in sorted(CODES):
        print(f"dcd_3sigma_code{code}_ps = {figures[code]:.4f}")
    worst_code, worst_value = clockbench.worst(figures)
    print(f"dcd_3sigma_ps = {worst_value:.4f}")
    print(f"dcd_worst_code = {worst_code}")
    print(f"vt_sigma_1fin_v = {env['vt_sigma_1fin']:.4f}")
    print(f"seeds = {len(SEEDS)}")
    print(f"dcd_drift_max_ps = {max(drift):.4f}")
    print(f"cpu_s = {sum(cpu):.1f}")
    print(f"bench_cpu_s = {spicerun.bench_cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except clockbench.ClockError as error:
        print(f"clkdcd: {error}", file=sys.stderr)
        sys.exit(1)
