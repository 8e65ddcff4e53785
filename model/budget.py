#-------------------------------------------------------------------------------
# budget.py  Read budget of the sense timer and access time
#-------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

from model import trim
from model.parameters import load_corner

#-------------------------------------------------------------------------------
# Constants
#-------------------------------------------------------------------------------

DV_FLOOR       = 0.060   # V, the specification's least differential at SAE
UNSELECTED     = 15      # cells leaking onto the bitline beside the selected one
FAILURE_TARGET = 1e-9    # per read


class BudgetError(ValueError):
    pass


#-------------------------------------------------------------------------------
# Equations
#-------------------------------------------------------------------------------

def dV_SAE(corner):
    return corner.I_cell * corner.t_window / corner.C_sense


def V_droop(corner):
    return UNSELECTED * corner.I_leak * corner.t_window / corner.C_sense


def t_latch(corner, dV):
    if dV <= 0:
        raise BudgetError(f"latch input {dV * 1e3:.3g} mV never regenerates")
    return corner.t_latch0 + corner.tau * math.log(corner.V_swing / dV)


def sigma_cal(corner):
    return trim.calibrated_sigma(corner.sigma_uncal, corner.M, corner.N)


def k_cal(corner, failure):
    """Trimmed-offset margin at the failure target, in calibrated sigmas."""
    margin = trim.offset_quantile(failure, corner.sigma_uncal, corner.M, corner.N)
    return margin / sigma_cal(corner)


def dV_required(corner, failure):
    return max(DV_FLOOR,
               k_cal(corner, failure) * sigma_cal(corner)
               + 3.0 * corner.sigma_noise
               + V_droop(corner))


def read_failure(corner, dV):
    """Probability that the trimmed offset outweighs dV less noise and droop."""
    margin = dV - 3.0 * corner.sigma_noise - V_droop(corner)
    if margin <= 0:
        return 1.0
    return trim.tail_probability(margin, corner.sigma_uncal, corner.M, corner.N)


#-------------------------------------------------------------------------------
# Access time
#-------------------------------------------------------------------------------

@dataclass(frozen=True)
class Access:
    corner:      str
    dV_SAE:      float
    dV_required: float
    t_WL:        float
    t_window:    float
    t_latch:     float
    t_out:       float
    failure:     float

    @property
    def margin(self):
        return self.dV_SAE - self.dV_required

    @property
    def t_access(self):
        return self.t_WL + self.t_window + self.t_latch + self.t_out


def access(corner, failure):
    dV = dV_SAE(corner)
    return Access(corner=corner.name,
                  dV_SAE=dV,
                  dV_required=dV_required(corner, failure),
                  t_WL=corner.t_WL,
                  t_window=corner.t_window,
                  t_latch=t_latch(corner, dV),
                  t_out=corner.t_out,
                  failure=read_failure(corner, dV))


def least_margin(results):
    if not results:
        raise BudgetError("no corner given")
    return min(results, key=lambda result: result.margin)


#-------------------------------------------------------------------------------
# Report
#-------------------------------------------------------------------------------

def report(corners, failure):
    results = [access(corner, failure) for corner in corners]
    worst = least_margin(results)
    lines = [
        f"Sense timer read budget at a failure target of {failure:g} per read. "
        "The uncalibrated offset sigma is a recorded value, not a run at each corner.",
        "",
        f"{'corner':<10} {'sigma_cal':>9} {'dV_req':>7} {'dV_SAE':>7} {'margin':>7} "
        f"{'t_WL':>6} {'t_window':>8} {'t_latch':>7} {'t_out':>6} {'t_access':>8} {'P_fail':>8}",
        f"{'':<10} {'mV':>9} {'mV':>7} {'mV':>7} {'mV':>7} "
        f"{'ns':>6} {'ns':>8} {'ns':>7} {'ns':>6} {'ns':>8} {'':>8}",
    ]
    for corner, result in zip(corners, results):
        lines.append(
            f"{corner.name:<10} {sigma_cal(corner) * 1e3:>9.2f} "
            f"{result.dV_required * 1e3:>7.1f} {result.dV_SAE * 1e3:>7.1f} "
            f"{result.margin * 1e3:>7.1f} "
            f"{result.t_WL * 1e9:>6.3f} {result.t_window * 1e9:>8.3f} "
            f"{result.t_latch * 1e9:>7.3f} {result.t_out * 1e9:>6.3f} "
            f"{result.t_access * 1e9:>8.3f} {result.failure:>8.1e}")
    lines += ["", f"least margin {worst.margin * 1e3:.1f} mV at {worst.corner}"]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.budget",
                                     description="Read budget of the slice per corner")
    parser.add_argument("parameters", nargs="+", help="JSON parameter file of one corner")
    parser.add_argument("--failure", type=float, default=FAILURE_TARGET,
                        help="target read-failure probability")
    options = parser.parse_args(arguments)

    try:
        corners = [load_corner(path) for path in options.parameters]
        text = report(corners, options.failure)
    except (OSError, ValueError) as error:
        print(f"model.budget: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
