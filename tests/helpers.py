import numpy as np


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def write_settle(folder, settled=1, vb_minus_vset=0.004, servo_current=2e-10, residual=3e-4, vout_settled=1.8):
    (folder / "settle.txt").write_text(
        f"settled {settled}\npasses 3\nvb_minus_vset {vb_minus_vset}\n"
        f"servo_current {servo_current}\nresidual {residual}\nvout_settled {vout_settled}\n"
    )


def ring(time, start, amplitude, ratio, frequency):
    """A step response whose opposite peaks shrink by ratio each half period."""
    elapsed = np.clip(time - start, 0, None)
    decay = np.log(ratio) * 2 * frequency
    response = -amplitude * np.exp(decay * elapsed) * np.sin(2 * np.pi * frequency * elapsed)
    return np.where(time >= start, response, 0.0)
