import numpy as np

from measure import settle, stability
from measure.waveform import MeasureError, load, main

# above the heavy-load crossover, below the residue of unequal time steps
LOW_PASS = 5e6


def difference(stepped, quiet):
    """The stepped record less the record without the step, on the stepped grid."""
    if quiet["time"][-1] < stepped["time"][-1]:
        raise MeasureError("the record without the step is shorter than the stepped one")
    return stepped["v(vout)"] - np.interp(stepped["time"], quiet["time"], quiet["v(vout)"])


def measure(folder):
    figures = settle.figures(folder)
    names = ["time", "v(vout)", "v(lset)"]
    stepped = load(folder / "stability_heavy.dat", names)
    quiet = load(folder / "stability_heavy_quiet.dat", names)
    time = stepped["time"]
    steps = stability.edges(time, stepped["v(lset)"])
    figures["peak_ratio"] = stability.ratio_after_steps(time, difference(stepped, quiet), steps, cutoff=LOW_PASS, disturbance=True)
    return figures


if __name__ == "__main__":
    main(measure)
