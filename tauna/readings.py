import math
import numbers


class LoopbackError(ValueError):
    pass


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LoopbackError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise LoopbackError(f"{name} is not finite ({value})")
    return value


def differences(v0, vr, vt):
    """Vr - V0 and Vt - V0, which must move alike."""
    v0 = finite("v0", v0)
    vr = finite("vr", vr)
    vt = finite("vt", vt)
    reference = vr - v0
    through = vt - v0
    # The detector may move vdet either way with power, but both readings move alike.
    if reference == 0 or through == 0 or (reference > 0) != (through > 0):
        raise LoopbackError(f"vr - v0 ({reference:.6g} V) and vt - v0 ({through:.6g} V) "
                            "must both be non-zero and of one sign")
    return reference, through
