import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build/extracted/melca_channel.spice"
TARGET = ROOT / "build/extracted/melca_channel.reduced.spice"

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "as", "ad", "ps", "pd")


class ReduceError(ValueError):
    pass


def value(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text)
    if not match:
        raise ReduceError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(line: str):
    """(name, drain, gate, source, body, model, parameters) of a kit MOS line, else None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or not words[5].startswith("sg13_"):
        return None
    parameters = {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep:
            raise ReduceError(f"unreadable parameter {word!r} in {line!r}")
        parameters[key.lower()] = text
    missing = [key for key in (*SUMMED, "l") if key not in parameters]
    if missing:
        raise ReduceError(f"{words[0]} has no {', '.join(missing)}")
    return (words[0], *words[1:6], parameters)


def merge(lines: list) -> list:
    """The netlist with the parallel fingers of each MOS merged into one device.

    Fingers are parallel where gate, body, model, length and every other parameter agree and
    drain and source join the same two nets in either order. The merged device takes the sum
    of their widths, junction areas and perimeters, and their count of fingers as ng, so its
    current, capacitance and mismatch area are those of the fingers together.
    """
    groups, order, kept = {}, [], []
    for line in lines:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, parameters = found
        fixed = tuple(sorted((key, text) for key, text in parameters.items()
                             if key not in SUMMED and key != "ng"))
        key = (frozenset((drain, source)), gate, body, model, fixed)
        if key not in groups:
            groups[key] = []
            order.append((len(kept), key))
        groups[key].append(found)
    merged = []
    for place, key in order:
        fingers = groups[key]
        name, drain, gate, source, body, model, parameters = fingers[0]
        sums = {name: sum(value(finger[6][name]) for finger in fingers) for name in SUMMED}
        count = sum(int(finger[6].get("ng", "1")) for finger in fingers)
        rest = " ".join(f"{key}={text}" for key, text in parameters.items() if key not in SUMMED and key != "ng")
        text = " ".join(f"{key}={sums[key]:.6g}" for key in SUMMED)
        merged.append((place, f"{name} {drain} {gate} {source} {body} {model} {text} ng={count} {rest}".rstrip()))
    result = list(kept)
    for place, line in reversed(merged):
        result.insert(place, line)
    return result


def main(source: Path = SOURCE, target: Path = TARGET) -> int:
    if not source.is_file():
        raise SystemExit(f"reduce: no {source}; run signoff extract first")
    lines = source.read_text().splitlines()
    before = sum(device(line) is not None for line in lines)
    reduced = merge(lines)
    after = sum(device(line) is not None for line in reduced)
    target.write_text("* parallel fingers merged by layout/reduce.py\n" + "\n".join(reduced) + "\n")
    print(f"reduce: {target.relative_to(ROOT)}, {after} devices from {before} fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
