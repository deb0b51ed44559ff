"""Idle bench: benches/idle.sp under this corner's header, run again when ngspice stops."""

import sys

from . import converter, measure
from .spicerun import Setup

FIGURES = ["i_low_track_ua", "i_low_hold_ua", "i_mid_track_ua", "i_mid_hold_ua", "i_high_track_ua",
           "i_high_hold_ua", "i_fast_track_ua", "i_fast_hold_ua", "i_idle_ua", "unsettled_latches"]
# At ss and tt 1.32 V -40 C each integration method stopped with 'timestep too small' just after a
# strobe edge at one tolerance or another (trapezoidal at 1e-4 and gear at 2e-5 at tt, trapezoidal
# at 1e-4 at ss), so the list alternates them. It only tightens, from the converter's 1e-4.
RETRY_OPTIONS = [".option reltol=5e-5 method=gear\n", ".option reltol=5e-5\n", ".option reltol=2e-5\n",
                 ".option reltol=2e-5 method=gear\n", ".option reltol=1e-5\n"]
MINUTES = 15


def main():
    setup = Setup("idle")
    deck = setup.supply(converter.deck_body("idle.sp")) + "\n.end\n"
    start = converter.children_cpu()
    log, stops = converter.run_until_done(setup, "idle", setup.preamble("* idle"), deck, RETRY_OPTIONS, MINUTES)
    for stop in stops:
        print(f"#   idle {stop}")
    how = "transient operating point" if converter.FALLBACK.search(log) else "operating point"
    cpu_minutes = (converter.children_cpu() - start) / 60
    print(f"# idle: {how}, {cpu_minutes:.1f} CPU-minutes of ngspice")
    for name, value in zip(FIGURES, measure.printed(log, FIGURES)):
        print(f"{name} = {value:.6g}")
    print(f"extra_runs = {len(stops)}")


if __name__ == "__main__":
    sys.exit(main())
