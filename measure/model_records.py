
import numpy as np

from measure import load_release, metrics, model
from measure.waveform import MeasureError, load, main

CONVERGENCE_LOAD = 10e-3
CONVERGENCE_DISPLACEMENT = 0.08
CONVERGENCE_LENGTH_NS = 3_000_000
CONVERGENCE_BAND = 2e-3
RELEASE_GAPS_NS = {"10us": 10_000, "100us": 100_000, "1ms": 1_000_000, "3ms": 3_000_000}
RELEASE_TAIL_NS = 100_000
RELEASE_BEFORE_NS = 5_000
RELEASE_SAMPLE_NS = 20
STARTUP_EN_NS = 1000
STARTUP_LENGTH_NS = 200_000
STARTUP_BAND = 0.02
STARTUP_LOADS = {"no_load": 0.0, "50ma": 50e-3}


def convergence_experiment(displacement):
    # vg moves against the displacement, so the loop answers with vb displaced by about that much
    return f"""u_ldo.vg = u_ldo.vg - share * {displacement:.6g};
    file = $fopen("convergence.dat", "w");
    $fdisplay(file, "time v(vout) vb_offset");
    repeat ({CONVERGENCE_LENGTH_NS // 1000}) begin
      $fdisplay(file, "%.6e %.9f %.9e", $realtime * 1e-9, vout, u_ldo.vb - u_ldo.vset - u_ldo.servo_offset);
      #1000;
    end
    $fclose(file);"""


def release_experiment(gap_ns):
    samples = (RELEASE_BEFORE_NS + gap_ns + 2000 + RELEASE_TAIL_NS) // RELEASE_SAMPLE_NS
    return f"""file = $fopen("release.dat", "w");
    $fdisplay(file, "time v(vout) v(lset)");
    fork
      begin
        #{RELEASE_BEFORE_NS};
        {model.load_ramp(model.HEAVY_LOAD, 0.0)}
        #{gap_ns};
        {model.load_ramp(0.0, model.HEAVY_LOAD)}
      end
      repeat ({samples}) begin
        $fdisplay(file, "%.6e %.9f %.9e", $realtime * 1e-9, vout, u_ldo.iload);
        #{RELEASE_SAMPLE_NS};
      end
    join
    $fclose(file);"""


def startup_experiment():
    return f"""file = $fopen("startup.dat", "w");
    $fdisplay(file, "time v(vout) v(en)");
    fork
      #{STARTUP_EN_NS} en = 1'b1;
      repeat ({STARTUP_LENGTH_NS // 50}) begin
        $fdisplay(file, "%.6e %.9f %d", $realtime * 1e-9, vout, en);
        #50;
      end
    join
    $fclose(file);"""


def startup_figures(time, vout, en, level, band=STARTUP_BAND):
    """Time from en rising until VOUT stays within band of level."""
    start = metrics.first_rise(time, en, 0.5)
    return {"settle_us": 1e6 * metrics.settle_time(time, vout, start, level, band)}


def convergence_figures(time, offset, band=CONVERGENCE_BAND):
    """Largest offset of vb from the servo's balance, time to stay within band, and the decay's time constant."""
    start = time[0]
    largest = offset[np.argmax(np.abs(offset))]
    outside = np.abs(offset) > band
    if outside[-1]:
        raise MeasureError(f"vb is still {1e3 * offset[-1]:.1f} mV from the servo's balance at the record's end")
    within = 0.0 if not outside.any() else time[np.nonzero(outside)[0][-1] + 1] - start

    # a straight line through log |offset| from half the largest offset down to twice the band
    peak = np.argmax(np.abs(offset))
    decay = (np.arange(len(offset)) > peak) & (np.abs(offset) < 0.5 * abs(largest)) & (np.abs(offset) > 2 * band)
    if np.count_nonzero(decay) < 5 or np.any(np.sign(offset[decay]) != np.sign(largest)):
        raise MeasureError("no monotonic decay of vb's offset to fit")
    slope = np.polyfit(time[decay], np.log(np.abs(offset[decay])), 1)[0]
    if slope >= 0:
        raise MeasureError("vb's offset does not decay")
    return {"largest_mv": 1e3 * largest, "within_band_us": 1e6 * within, "time_constant_us": -1e6 / slope}


def measure(folder):
    corner = model.corner_values()
    figures = model.block_parameters(folder, corner)
    parameters = {name: figures[name] for name in model.MODEL_PARAMETERS}
    results = {}

    # the model's own DC level, vb at its balance
    level = 1.2 / parameters["fb_ratio"]
    for name, current in STARTUP_LOADS.items():
        run = folder / f"startup_{name}"
        run.mkdir(exist_ok=True)
        model.run_model(run, parameters, corner, current, startup_experiment(), settle=False)
        wave = load(run / "startup.dat", ["time", "v(vout)", "v(en)"])
        results[f"startup_{name}_settle_us"] = startup_figures(wave["time"], wave["v(vout)"], wave["v(en)"], level)["settle_us"]

    for side, displacement in (("up", CONVERGENCE_DISPLACEMENT), ("down", -CONVERGENCE_DISPLACEMENT)):
        run = folder / f"convergence_{side}"
        run.mkdir(exist_ok=True)
        model.run_model(run, parameters, corner, CONVERGENCE_LOAD, convergence_experiment(displacement))
        wave = load(run / "convergence.dat", ["time", "vb_offset"])
        for name, value in convergence_figures(wave["time"], wave["vb_offset"]).items():
            results[f"convergence_{side}_{name}"] = value

    for name, gap in RELEASE_GAPS_NS.items():
        run = folder / f"release_{name}"
        run.mkdir(exist_ok=True)
        model.run_model(run, parameters, corner, model.HEAVY_LOAD, release_experiment(gap))
        wave = load(run / "release.dat", ["time", "v(vout)", "v(lset)"])
        for figure, value in load_release.release_figures(wave["time"], wave["v(vout)"], wave["v(lset)"]).items():
            results[f"release_{name}_{figure}"] = value
    return results


if __name__ == "__main__":
    main(measure)
