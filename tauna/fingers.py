import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)$")


class FingerError(ValueError):
    pass


def number(text, where):
    match = VALUE.match(text)
    if not match:
        raise FingerError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """Merge MOS fingers that share gate, bulk, size and the pair of source and drain nets."""
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FingerError("no .subckt in the netlist")

    kept, groups, order, subckt = [], {}, [], None
    for number_of_line, line in enumerate(lines, start=1):
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            subckt = words[1] if words[0].lower() == ".subckt" and len(words) > 1 else None
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
            kept.append(line)
            continue
        where = f"line {number_of_line}"
        drain, gate, source, bulk, model = words[1:6]
        try:
            params = dict(word.split("=", 1) for word in words[6:])
        except ValueError:
            raise FingerError(f"{where}: a parameter without a value: {line!r}") from None
        for key in ("w", "l", *SUMMED):
            if key not in params:
                raise FingerError(f"{where}: no {key}: {line!r}")
        fingers = int(number(params.get("ng", "1"), where))
        extra = tuple(sorted((key, value) for key, value in params.items()
                             if key not in ("w", "ng", *SUMMED)))
        width = number(params["w"], where) / fingers
        key = (subckt, model, gate, bulk, frozenset((drain, source)), round(width * 1e12), extra)
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "fingers": 0,
                           **{name: 0.0 for name in SUMMED}}
            order.append(key)
            kept.append(key)
        group = groups[key]
        group["fingers"] += fingers
        for name in SUMMED:
            group[name] += number(params[name], where)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        _, model, gate, bulk, _, width_pm, extra = item
        group = groups[item]
        fields = [group["name"], group["drain"], gate, group["source"], bulk, model,
                  f"w={width_pm * group['fingers'] / 1e6:.6g}u", f"ng={group['fingers']}"]
        fields += [f"{name}={group[name] * 1e12:.6g}p" if name in ("ad", "as")
                   else f"{name}={group[name] * 1e6:.6g}u" for name in SUMMED]
        fields += [f"{key}={value}" for key, value in extra]
        out.append(" ".join(fields))
    return "\n".join(out) + "\n", len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        text = arguments.netlist.read_text()
    except OSError as error:
        print(f"fingers: error: {arguments.netlist}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        merged, devices = merge(text)
    except FingerError as error:
        print(f"fingers: error: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(merged)
    print(f"wrote {devices} MOS devices to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
