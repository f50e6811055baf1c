import numpy as np

from measure import metrics, settle
from measure.waveform import MeasureError, load, main

DROP = 0.02


def plateaus(time, supply, hold=0.25):
    """Read window, the last part of each stretch over which the supply stays constant."""
    flat = np.abs(np.diff(supply)) < 1e-6
    spans = []
    start = None
    for i, still in enumerate(flat):
        if still and start is None:
            start = time[i]
        if not still and start is not None:
            spans.append((start, time[i]))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    spans = [span for span in spans if span[1] - span[0] > 1e-6]
    if len(spans) < 3:
        raise MeasureError("fewer than three supply steps in the record")
    return [(stop - hold * (stop - start), stop) for start, stop in spans]


def measure(folder):
    figures = settle.figures(folder)
    reference = load(folder / "dropout_reference.dat", ["time", "v(vout)", "v(vin)", "v(xldo.vb)"])
    wave = load(folder / "dropout.dat", ["time", "v(vout)", "v(vin)", "v(supply)", "v(xldo.vg)", "v(xldo.vpump)", "v(xldo.vb)"])
    hold = load(folder / "dropout_hold.dat", ["time", "v(vin)", "v(xldo.vpump)"])

    # reference level at 2.7 V, over the second half of its record
    ref_time = reference["time"]
    ref_window = (0.5 * ref_time[-1], ref_time[-1])
    vout_reference = metrics.average(ref_time, reference["v(vout)"], *ref_window)
    vin_reference = metrics.average(ref_time, reference["v(vin)"], *ref_window)
    vb_reference = metrics.average(ref_time, reference["v(xldo.vb)"], *ref_window)

    time = wave["time"]
    spans = plateaus(time, wave["v(supply)"])
    vin = np.array([metrics.average(time, wave["v(vin)"], *span) for span in spans])
    vout = np.array([metrics.average(time, wave["v(vout)"], *span) for span in spans])
    vb = np.array([metrics.average(time, wave["v(xldo.vb)"], *span) for span in spans])
    offset = np.array([metrics.average(time, wave["v(xldo.vpump)"] - wave["v(vin)"], *span) for span in spans])
    headroom = np.array([metrics.average(time, wave["v(xldo.vpump)"] - wave["v(xldo.vg)"], *span) for span in spans])

    # the plateaus go down from the first, and the last one is the exit step back up
    lowest = int(np.argmin(vin))
    if lowest != len(vin) - 2:
        raise MeasureError("the record does not end with one exit step from its lowest plateau")
    falling = slice(0, lowest + 1)
    limit = (1 - DROP) * vout_reference
    vin_drop = metrics.falling_crossing(vin[falling], vout[falling], limit)
    figures["dropout_mv"] = 1e3 * (vin_drop - limit)
    figures["vout_reference_v"] = vout_reference
    figures["pump_offset_v"] = float(np.interp(-vin_drop, -vin[falling], offset[falling]))
    figures["gate_headroom_v"] = float(np.interp(-vin_drop, -vin[falling], headroom[falling]))

    # the same plateau's rail against the rail held there from below
    hold_time = hold["time"]
    hold_window = (0.75 * hold_time[-1], hold_time[-1])
    hold_vin = metrics.average(hold_time, hold["v(vin)"], *hold_window)
    hold_offset = metrics.average(hold_time, hold["v(xldo.vpump)"] - hold["v(vin)"], *hold_window)
    nearest = int(np.argmin(np.abs(vin[falling] - hold_vin)))
    if abs(vin[nearest] - hold_vin) > 5e-3:
        raise MeasureError(f"no plateau at the held VIN of {hold_vin:.3f} V")
    figures["pump_offset_settled_v"] = hold_offset
    figures["pump_offset_error_mv"] = 1e3 * (offset[nearest] - hold_offset)

    # vb's ceiling follows VIN, so the railed vb of the lowest plateau sets it at the reference VIN
    ceiling = vb[lowest] + (vin_reference - vin[lowest])
    figures["vb_headroom_v"] = ceiling - vb_reference

    exit_start = spans[-1][0] - 3 * (spans[-1][1] - spans[-1][0])
    _, after = metrics.window(time, wave["v(vout)"], exit_start, time[-1])
    figures["exit_peak_v"] = after.max()
    return figures


if __name__ == "__main__":
    main(measure)
