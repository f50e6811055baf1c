import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waveform import MeasureError, load  # noqa: E402

OUT = Path("doc")
GAPS = ("10us", "100us", "1ms", "3ms")


def one_run(pattern):
    found = sorted(Path().glob(pattern))
    if len(found) != 1:
        raise MeasureError(f"{pattern}: {len(found)} runs found, one expected")
    return found[0]


def convergence(records):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in ("tt", "ss_hot"):
        for side in ("up", "down"):
            wave = load(records / corner / f"convergence_{side}" / "convergence.dat", ["time", "vb_offset"])
            time = wave["time"] - wave["time"][0]
            axes.plot(time * 1e3, wave["vb_offset"] * 1e3, label=f"{corner}, from {side}")
    axes.set_xlabel("time after the displacement (ms)")
    axes.set_ylabel("vb - vset (mV)")
    axes.set_title("servo convergence at 10 mA, model (make model-records)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "model_convergence.png", dpi=90)


def release(records, transistors):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for gap in GAPS:
        wave = load(records / "ss_hot" / f"release_{gap}" / "release.dat", ["time", "v(vout)", "v(lset)"])
        back = wave["time"][wave["v(lset)"] < 1e-3][-1]
        keep = wave["time"] > back - 60e-6
        axes.plot((wave["time"][keep] - back) * 1e6, wave["v(vout)"][keep], linewidth=1, label=f"model, {gap} gap", zorder=2)
    wave = load(transistors, ["time", "v(vout)", "v(lset)"])
    back = wave["time"][wave["v(lset)"] < 1e-3][-1]
    keep = wave["time"] > back - 60e-6
    axes.plot((wave["time"][keep] - back) * 1e6, wave["v(vout)"][keep], color="grey", linewidth=4, alpha=0.5,
              label="transistors, 100 us gap", zorder=1)
    axes.set_xlim(-60, 60)
    axes.set_xlabel("time from the return to 50 mA (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("50-0-50 mA at ss_hot, model against transistors (core extracted)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "model_release.png", dpi=90)


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    records = folder / "runs" / "spec" / "model_records"
    transistors = one_run(f"{folder}/transistors/spec/load_release/ss_hot*/load_release.dat")
    convergence(records)
    release(records, transistors)
