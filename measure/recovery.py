import sys

from measure import metrics, settle
from measure.waveform import load, main

BAND = 0.002


def after_step(folder):
    figures = settle.figures(folder)
    wave = load(folder / "recovery_step.dat", ["time", "v(vout)", "v(lset)"])
    time, vout, load_current = wave["time"], wave["v(vout)"], wave["v(lset)"]
    start = metrics.first_rise(time, load_current, 0.5 * (load_current.min() + load_current.max()))
    # the servo returns vb to vset, so the level before the step is the final value
    level = metrics.average(time, vout, start - 4e-6, start - 1e-6)
    figures["final_v"] = level
    figures["recovery_us"] = 1e6 * metrics.settle_time(time, vout, start, level, BAND)
    return figures


def after_start(folder):
    figures = settle.figures(folder)
    final = load(folder / "recovery_final.dat", ["time", "v(vout)"])
    wave = load(folder / "recovery_start.dat", ["time", "v(vout)", "v(en)"])
    level = metrics.average(final["time"], final["v(vout)"], final["time"][-1] - 10e-6, final["time"][-1])
    time = wave["time"]
    start = metrics.first_rise(time, wave["v(en)"], 0.5 * wave["v(en)"].max())
    figures["final_v"] = level
    figures["recovery_us"] = 1e6 * metrics.settle_time(time, wave["v(vout)"], start, level, BAND)
    return figures


CASES = {"step": after_step, "start": after_start}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in CASES:
        print(f"usage: python3 -m measure.recovery {'|'.join(CASES)}", file=sys.stderr)
        sys.exit(2)
    main(CASES[sys.argv[1]])
