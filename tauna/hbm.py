import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
GROUND = {"0", "gnd"}
PAIRS = (("gate", "drain"), ("gate", "source"), ("gate", "bulk"), ("drain", "source"))
TERMINALS = ("drain", "gate", "source", "bulk")
# An inner node of each PSP instance names it in the raw file, v(n.<path>.nsg13_lv_nmos#si)
RAW_MOS = re.compile(r"n\.(.+)\.nsg13_lv_[np]mos#")
STOP = 1.5e-6


class HbmError(ValueError):
    pass


@dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    pair: tuple
    time: float


def logical_lines(path, seen=None):
    """The deck's lines with continuations joined, comments and control blocks left out,
    and relative .include files read in place. Kit libraries (.lib) hold no design devices."""
    path = Path(path)
    deck = seen is None
    seen = () if deck else seen
    if path.resolve() in seen:
        raise HbmError(f"{path}: includes itself")
    seen += (path.resolve(),)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise HbmError(f"{path}: {error.strerror}") from None
    lines = []
    # ngspice takes a deck's first line as its title, whatever it holds
    for raw in text.splitlines()[1 if deck else 0:]:
        raw = re.split(r"\s[;$]", raw)[0].rstrip()
        if raw.startswith("+"):
            if not lines:
                raise HbmError(f"{path}: continuation before any line")
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    result = []
    in_control = False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".include":
            name = line.split(None, 1)[1].strip().strip("\"'")
            if not Path(name).is_absolute():
                result += logical_lines(path.parent / name, seen)
        else:
            result.append(line)
    return result


def tokens(line):
    # Braced expressions may hold spaces, so each is one token.
    return re.findall(r"\S*\{[^}]*\}\S*|\S+", line.lower())


def read_devices(path):
    """Every sg13_lv MOS below the deck's top level, as {path: {terminal: net}}, with nets named as
    ngspice names them once flattened (xdet.ref_front)."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(path):
        words = tokens(line)
        if words[0] == ".subckt":
            current = words[1]
            subckts[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            (subckts[current][1] if current else top).append(words)

    devices = {}

    def expand(instances, prefix, nets):
        for words in instances:
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise HbmError(f"instance {words[0]} has no subcircuit")
            *connections, model = positional
            connections = [nets.get(net, net if net in GROUND or not prefix else f"{prefix}.{net}")
                           for net in connections]
            name = f"{prefix}.{words[0]}" if prefix else words[0]
            if model in MOS:
                if len(connections) != 4:
                    raise HbmError(f"{name}: {len(connections)} nets on a MOS")
                devices[name] = dict(zip(TERMINALS, connections))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(connections):
                    raise HbmError(f"{name}: {len(connections)} nets for the {len(ports)} ports of {model}")
                expand(body, name, dict(zip(ports, connections)))

    expand(top, "", {})
    if not devices:
        raise HbmError(f"{path}: no sg13_lv MOS in the deck")
    return devices


def read_raw(data, source="raw file"):
    """Time and node voltages of a binary ngspice raw file of one real analysis."""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise HbmError(f"{source}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3:
                raise HbmError(f"{source}: unreadable variable line {line!r}")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", "").lower():
        raise HbmError(f"{source}: complex data, not a transient")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise HbmError(f"{source}: no variable or point count in the header") from None
    if count != len(names) or count < 2 or points < 2:
        raise HbmError(f"{source}: {len(names)} variables listed, {count} stated, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise HbmError(f"{source}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8")
    values = values.reshape(points, count)
    if names[0] != "time":
        raise HbmError(f"{source}: the first variable is {names[0]}, not time")
    if not np.all(np.isfinite(values)):
        raise HbmError(f"{source}: values that are not finite")
    nodes = {}
    for column, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            nodes[match.group(1)] = values[:, column]
    return values[:, 0], nodes


def check_devices(devices, nodes):
    """The deck's MOS must be exactly those that ngspice simulated."""
    simulated = {match.group(1) for name in nodes for match in [RAW_MOS.match(name)] if match}
    missing = sorted(simulated - set(devices))
    extra = sorted(set(devices) - simulated)
    if missing or extra:
        raise HbmError(f"MOS simulated but not read from the deck: {missing[:5]}; "
                       f"read but not simulated: {extra[:5]}")


def highest_stress(devices, time, nodes, stop=STOP):
    if time[-1] < stop * (1 - 1e-6):
        raise HbmError(f"the transient ends at {time[-1]:.4g} s, before {stop:.4g} s")

    def voltage(net, device):
        if net in GROUND:
            return np.zeros_like(time)
        if net not in nodes:
            raise HbmError(f"{device}: net {net} is not in the raw file")
        return nodes[net]

    stresses = []
    for device, nets in sorted(devices.items()):
        waves = {terminal: voltage(net, device) for terminal, net in nets.items()}
        for first, second in PAIRS:
            gap = np.abs(waves[first] - waves[second])
            index = int(np.argmax(gap))
            stresses.append(Stress(float(gap[index]), device, (first, second), float(time[index])))
    return sorted(stresses, key=lambda stress: -stress.volts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Highest voltage across any sg13_lv MOS in an HBM zap.")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", type=Path, default=folder / "run.sp")
    parser.add_argument("--raw", type=Path, default=folder / "hbm.raw")
    arguments = parser.parse_args(argv)

    try:
        devices = read_devices(arguments.deck)
        try:
            raw = arguments.raw.read_bytes()
        except OSError as error:
            raise HbmError(f"{arguments.raw}: {error.strerror}") from None
        time, nodes = read_raw(raw, source=str(arguments.raw))
        check_devices(devices, nodes)
        stresses = highest_stress(devices, time, nodes)
    except HbmError as error:
        print(f"hbm: error: {error}", file=sys.stderr)
        return 1
    # The raw file holds every node of about 3000 time points, some 17 MB a zap, so it goes once
    # read. A failed zap keeps its own.
    arguments.raw.unlink()

    # The worst pair of each of the five most stressed devices, for the log
    shown = []
    for stress in stresses:
        if stress.device not in {item.device for item in shown}:
            shown.append(stress)
        if len(shown) == 5:
            break
    print(f"hbm: {len(devices)} sg13_lv MOS read")
    for stress in shown:
        print(f"hbm: {stress.volts:.3f} V on {stress.device}, {stress.pair[0]} to {stress.pair[1]}, "
              f"at {stress.time * 1e9:.1f} ns")
    print(f"mos_max_v = {stresses[0].volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
