from measure import settle, stability
from measure.waveform import load, main

# below the pump's burst rate, above the light-load crossover
LOW_PASS = 120e3


def measure(folder):
    figures = settle.figures(folder)
    wave = load(folder / "stability_light.dat", ["time", "v(vout)", "v(lset)"])
    steps = stability.edges(wave["time"], wave["v(lset)"])
    figures["peak_ratio"] = stability.ratio_after_steps(wave["time"], wave["v(vout)"], steps, quiet_span=5e-6, cutoff=LOW_PASS, disturbance=True)
    return figures


if __name__ == "__main__":
    main(measure)
