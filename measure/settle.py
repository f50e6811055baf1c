from measure.waveform import MeasureError

FIELDS = ("settled", "passes", "vb_minus_vset", "servo_current", "residual", "vout_settled")


def figures(folder):
    """Read the offset capacitor correction and fail unless it converged."""
    path = folder / "settle.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: correction record is missing")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] not in FIELDS:
            raise MeasureError(f"{path}: cannot read line '{line}'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: '{words[1]}' is not a number") from None
    missing = [field for field in FIELDS if field not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if values["settled"] != 1:
        raise MeasureError(
            f"C_off correction did not converge in {values['passes']:.0f} passes "
            f"(vb {1e3 * values['residual']:.1f} mV from the servo's balance)"
        )
    return {
        "vb_minus_vset_mv": 1e3 * values["vb_minus_vset"],
        "servo_current_na": 1e9 * values["servo_current"],
        "vout_settled_v": values["vout_settled"],
    }
