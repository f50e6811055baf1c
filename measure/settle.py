from measure.waveform import MeasureError, read_named

FIELDS = ("settled", "passes", "vb_minus_vset", "servo_current", "residual", "vout_settled")


def figures(folder):
    """Read the offset capacitor correction and fail unless it converged."""
    values = read_named(folder / "settle.txt", FIELDS)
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
