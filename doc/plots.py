import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import metrics, sense_sweep  # noqa: E402
from measure.dropout import plateaus  # noqa: E402
from measure.waveform import load  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=80)
    plt.close(figure)


def startup(runs, out, source):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for load_name, label in (("0.0", "no load"), ("0.05", "50 mA")):
        wave = load(runs / f"startup/tt_iload_{load_name}/startup.dat", ["time", "v(vout)", "v(en)"])
        axes.plot(wave["time"] * 1e6, wave["v(vout)"], label=f"VOUT, {label}")
    axes.plot(wave["time"] * 1e6, wave["v(en)"], color="grey", linewidth=0.8, label="en")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(f"start-up at tt, {source}")
    axes.legend(loc="lower right", fontsize=8)
    save(figure, out, "startup.png")


def undershoot(runs, out, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for corner in CORNERS:
        wave = load(runs / f"undershoot/{corner}/undershoot.dat", ["time", "v(vout)", "v(lset)", "v(xldo.vb)", "v(xldo.rail_ok)"])
        top.plot(wave["time"] * 1e6, wave["v(vout)"] * 1e3, label=corner, linewidth=1)
    bottom.plot(wave["time"] * 1e6, wave["v(lset)"] * 1e3, color="grey")
    top.set_ylabel("VOUT (mV)")
    top.set_title(f"1 to 50 mA in 1 us, {source}")
    top.legend(fontsize=8)
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    save(figure, out, "undershoot.png")


def dropout(runs, out, source):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        wave = load(runs / f"dropout/{corner}/dropout.dat", ["time", "v(vout)", "v(vin)", "v(supply)", "v(xldo.vg)", "v(xldo.vpump)", "v(xldo.vb)"])
        time = wave["time"]
        spans = plateaus(time, wave["v(supply)"])[:-1]
        vin = [metrics.average(time, wave["v(vin)"], *span) for span in spans]
        vout = [metrics.average(time, wave["v(vout)"], *span) for span in spans]
        axes.plot(vin, vout, marker="o", markersize=3, label=corner)
    axes.set_xlabel("VIN at the pin (V)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(f"VOUT against VIN at 50 mA, settled plateaus, {source}")
    axes.legend(fontsize=8)
    save(figure, out, "dropout.png")


def sense(records, out):
    figures = sense_sweep.measure(records / "sense_sweep/tt")
    loads = np.array(sorted(float(name[6:-5]) for name in figures if name.startswith("sense_") and name.endswith("ma_ua"))) * 1e-3
    currents = np.array([figures[f"sense_{round(load * 1e3):g}ma_ua"] for load in loads]) * 1e-6
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(loads * 1e3, currents * 1e6, marker="o", label="ATEST current, tester at 1 V")
    axes.plot(loads * 1e3, loads * 1e3, color="grey", linestyle="--", linewidth=0.8, label="load / 1000")
    axes.set_xlabel("load (mA)")
    axes.set_ylabel("sense current (uA)")
    axes.set_title("sense current against load at tt, core extracted (make curves)")
    axes.legend(fontsize=8)
    save(figure, out, "sense.png")


def release(runs, out, source):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        wave = load(runs / f"load_release/{corner}_gap_0.0001/load_release.dat", ["time", "v(vout)", "v(lset)"])
        axes.plot(wave["time"] * 1e6, wave["v(vout)"], label=corner, linewidth=1)
    axes.axhline(1.8 * 1.02, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(1.8 * 0.98, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(f"50 to 0 to 50 mA with a 100 us gap, {source}")
    axes.legend(fontsize=8)
    save(figure, out, "release.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/alyservoldo/spec"))
    parser.add_argument("--records", type=Path, default=Path("build/curves/runs/spec"))
    parser.add_argument("--source", default="core extracted, signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args()
    startup(options.runs, options.out, options.source)
    undershoot(options.runs, options.out, options.source)
    dropout(options.runs, options.out, options.source)
    release(options.runs, options.out, options.source)
    sense(options.records, options.out)
