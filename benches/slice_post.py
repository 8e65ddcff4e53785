#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# slice_post.py  March and power bench figures from their waveforms
#-------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sahrix import measure, write_margin
from sahrix.pattern import load_pattern

FIGURES = {
    "march": (measure.MARCH_COLUMNS, [
        ("bit_errors", lambda wave, pattern, vdd: f"{measure.bit_errors(wave, pattern, vdd)}"),
        ("access_ns",  lambda wave, pattern, vdd: f"{measure.access_ns(wave, pattern, vdd):.4f}"),
        ("dv_sae_mv",  lambda wave, pattern, vdd: f"{measure.dv_sae_mv(wave, pattern, vdd):.2f}"),
        ("dv_sae_max_mv", lambda wave, pattern, vdd: f"{measure.dv_sae_max_mv(wave, pattern, vdd):.2f}"),
        ("bl_swing_mv", lambda wave, pattern, vdd: f"{measure.bitline_swing_mv(wave, pattern, vdd):.1f}"),
        ("bl_any_swing_mv", lambda wave, pattern, vdd: f"{measure.any_bitline_swing_mv(wave, pattern, vdd):.1f}"),
        ("dl_swing_mv", lambda wave, pattern, vdd: f"{measure.losing_dl_swing_mv(wave, pattern, vdd):.1f}"),
        ("cal_clocks", lambda wave, pattern, vdd: f"{measure.cal_clocks(wave, pattern, vdd)}"),
    ]),
    "power": (measure.POWER_COLUMNS, [
        ("iavg_ua",    lambda wave, pattern, vdd: f"{measure.iavg_ua(wave, pattern):.3f}"),
        ("bit_errors", lambda wave, pattern, vdd: f"{measure.bit_errors(wave, pattern, vdd)}"),
        ("read_energy_fj",  lambda wave, pattern, vdd: f"{measure.access_energy_fj(wave, pattern, vdd, 'read'):.1f}"),
        ("write_energy_fj", lambda wave, pattern, vdd: f"{measure.access_energy_fj(wave, pattern, vdd, 'write'):.1f}"),
    ]),
}


def charge_figures(wave, pattern, vdd):
    charges = measure.block_charges_fc(wave, pattern, vdd)
    values = [(f"q_{block}_{kind}_fc", f"{charges[block][kind]:.1f}")
              for block in measure.CHARGE_BLOCKS for kind in measure.CHARGE_KINDS]
    return values


# The charge meter runs the power bench's pattern.
FIGURES["charge"] = (measure.CHARGE_COLUMNS, charge_figures)
FIGURES["write_weak"] = (write_margin.WEAK_COLUMNS, write_margin.figures)
PATTERNS = {"march": "march", "power": "power", "charge": "power", "write_weak": "write_weak"}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: slice_post.py {'|'.join(FIGURES)}", file=sys.stderr)
        return 2
    bench = argv[1]
    columns, figures = FIGURES[bench]
    try:
        vdd = measure.environment_supply()
        pattern = load_pattern(ROOT / "benches" / f"{PATTERNS[bench]}.pattern")
        wave = measure.environment_wave(bench, columns)
        if callable(figures):
            values = figures(wave, pattern, vdd)
        else:
            values = [(name, figure(wave, pattern, vdd)) for name, figure in figures]
    except (OSError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
