import sys
from pathlib import Path

MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
PASS = 999
SENSE = 1


class NetlistError(Exception):
    pass


def lines(path):
    joined = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    return joined


def count(path):
    fingers = {"pass": 0, "sense": 0}
    for line in lines(path):
        words = line.split()
        if not words or words[0][0] not in "Xx" or MODEL not in words:
            continue
        at = words.index(MODEL)
        nets = words[1:at]
        params = {}
        for word in words[at + 1:]:
            if "=" not in word:
                raise NetlistError(f"unreadable parameter {word!r} in: {line}")
            key, value = word.split("=", 1)
            params[key.lower()] = value
        if len(nets) != 4 or "w" not in params or "l" not in params:
            raise NetlistError(f"unreadable device line: {line}")
        if float(params["w"]) != 4.5 or float(params["l"]) != 1.0:
            continue
        copies = int(params.get("m", "1"))
        # drain and source come in either order from an extraction
        ends = {nets[0], nets[2]}
        if nets[1] == "vg" and ends == {"vin", "vout"}:
            fingers["pass"] += copies
        elif nets[1] == "vg" and ends == {"vin", "sense"}:
            fingers["sense"] += copies
    return fingers


def main(path):
    try:
        fingers = count(path)
    except (OSError, NetlistError, ValueError) as error:
        print(f"fingers: {error}")
        return 1
    print(f"fingers: {fingers['pass']} pass, {fingers['sense']} sense in {path}")
    if fingers["pass"] != PASS or fingers["sense"] != SENSE:
        print(f"fingers: the core needs {PASS} pass fingers and {SENSE} sense finger")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
