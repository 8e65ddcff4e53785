#-------------------------------------------------------------------------------
# sense_need.py  Differential at SAE needed by a weak cell
#-------------------------------------------------------------------------------

import argparse
import sys

from model import trim

FAILURE_TARGET = 1e-9    # per read
WEAK_CELL      = 5.0     # sigmas of read current below the mean
NOISE_SIGMAS   = 3.0


def weak_cell_share(icell_sigma_pct, sigmas=WEAK_CELL):
    """Read current of a cell `sigmas` below the mean, as a share of the mean."""
    share = 1.0 - sigmas * icell_sigma_pct / 100.0
    if not 0.0 < share <= 1.0:
        raise ValueError(f"a cell {sigmas:g} sigma weak at {icell_sigma_pct:g} % reads no current")
    return share


def need_mv(sigma_uncal_mv, coarse_mv, fine_mv, noise_mv, icell_sigma_pct, failure=FAILURE_TARGET):
    """Mean-cell differential at SAE at which a weak cell still beats offset and noise.

    The development window is fixed by the dummy path, so the differential scales with the
    cell's read current and the weak cell delivers the mean cell's differential times its share.
    """
    offset = trim.offset_quantile(failure, sigma_uncal_mv, coarse_mv, fine_mv)
    return (offset + NOISE_SIGMAS * noise_mv) / weak_cell_share(icell_sigma_pct)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sense_need",
                                     description="Differential at SAE needed at a failure target")
    parser.add_argument("--sigma-uncal", type=float, required=True, help="offset sigma before calibration, mV")
    parser.add_argument("--coarse", type=float, required=True, help="coarse trim step (VC tap), mV")
    parser.add_argument("--fine", type=float, required=True, help="fine trim step (VF tap), mV")
    parser.add_argument("--noise", type=float, required=True, help="latch input noise sigma, mV")
    parser.add_argument("--icell-sigma-pct", type=float, required=True, help="read-current sigma, % of the mean")
    parser.add_argument("--failure", type=float, default=FAILURE_TARGET, help="failure probability per read")
    options = parser.parse_args(arguments)
    try:
        trimmed = need_mv(options.sigma_uncal, options.coarse, options.fine, options.noise,
                          options.icell_sigma_pct, options.failure)
        untrimmed = need_mv(options.sigma_uncal, 0.0, 0.0, options.noise, options.icell_sigma_pct, options.failure)
        share = weak_cell_share(options.icell_sigma_pct)
    except ValueError as error:
        print(f"model.sense_need: {error}", file=sys.stderr)
        return 1
    print(f"weak_cell_share = {share:.4f}")
    print(f"need_trimmed_mv = {trimmed:.2f}")
    print(f"need_untrimmed_mv = {untrimmed:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
