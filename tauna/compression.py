import math
import re

POINT = re.compile(r"^\s*sweep_point\b(.*)$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
MIN_POINTS = 4


class CompressionError(ValueError):
    pass


def parse_log(text, source="log"):
    points = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = POINT.match(line)
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise CompressionError(f"{source}, line {line_number}: not a pair of numbers: {line.strip()!r}")
        pin, pout = (float(field) for field in fields)
        if not (math.isfinite(pin) and math.isfinite(pout)):
            raise CompressionError(f"{source}, line {line_number}: not finite: {line.strip()!r}")
        points.append((pin, pout))
    return points


def compression_point(points, drop_db=1.0):
    """Input power at which the gain has fallen drop_db below its small-signal value."""
    if len(points) < MIN_POINTS:
        raise CompressionError(f"{len(points)} sweep points, at least {MIN_POINTS} needed")
    points = sorted(points)
    inputs = [pin for pin, _ in points]
    if len(set(inputs)) != len(inputs):
        raise CompressionError("an input power appears twice in the sweep")

    gains = [pout - pin for pin, pout in points]
    small_signal = gains[0]
    target = small_signal - drop_db

    for index in range(1, len(points)):
        if gains[index] <= target:
            low, high = small_signal - gains[index - 1], small_signal - gains[index]
            # The drop grows about exponentially in dBm near the knee, so its log is interpolated
            if low > 0:
                share = math.log(drop_db / low) / math.log(high / low)
            else:
                share = (drop_db - low) / (high - low)
            pin = inputs[index - 1] + share * (inputs[index] - inputs[index - 1])
            return pin, pin + target, small_signal

    raise CompressionError(f"the sweep never compresses by {drop_db:g} dB "
                           f"({small_signal - gains[-1]:.3f} dB at {inputs[-1]:g} dBm)")
