import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("l_um", "vgs", "vds", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "cgg_per_um")
GRID_UM = 0.01  # finger widths off this grid get no contacts from the PCell


class GmIdTableError(ValueError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    length_um: float
    gm_id: float
    drain_current: float  # A
    vgs: float
    vds: float
    id_per_um: float  # A/um
    gm_gds: float
    ft_ghz: float
    cgg_per_um: float  # F/um
    width_um: float
    fingers: int
    finger_width_um: float

    def cite(self):
        return (f"gm/ID {self.gm_id:.1f} at {self.length_um:g} um, "
                f"{self.id_per_um * 1e6:.0f} uA/um, VGS {self.vgs:.2f} V")

    def describe(self):
        return (f"{self.cite()}: W = {self.width_um:.2f} um in {self.fingers} x "
                f"{self.finger_width_um:.2f} um for {self.drain_current * 1e3:.3g} mA, "
                f"gm/gds {self.gm_gds:.1f}, fT {self.ft_ghz:.1f} GHz")


class GmIdTable:
    def __init__(self, curves, source="table"):
        if not curves:
            raise GmIdTableError(f"{source}: no data rows")
        self.curves = curves  # length in um -> rows sorted by VGS
        self.source = source

    @classmethod
    def from_csv(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise GmIdTableError(f"{path}: cannot read table ({error.strerror})") from None
        return cls.from_text(text, source=str(path))

    @classmethod
    def from_text(cls, text, source="table"):
        if not text.strip():
            raise GmIdTableError(f"{source}: table is empty")
        # header
        reader = csv.reader(text.splitlines())
        header = [name.strip() for name in next(reader)]
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise GmIdTableError(f"{source}: missing columns {', '.join(missing)}")
        if len(set(header)) != len(header):
            raise GmIdTableError(f"{source}: repeated column names in the header")

        # rows by length
        curves = {}
        for line_number, cells in enumerate(reader, start=2):
            if not cells or all(not cell.strip() for cell in cells):
                continue
            if len(cells) != len(header):
                raise GmIdTableError(f"{source}, line {line_number}: {len(cells)} cells, "
                                     f"expected {len(header)}")
            row = {}
            for name, cell in zip(header, cells):
                if name not in COLUMNS:
                    continue
                try:
                    value = float(cell)
                except ValueError:
                    raise GmIdTableError(f"{source}, line {line_number}: {name} is not a number "
                                         f"({cell.strip()!r})") from None
                if not math.isfinite(value):
                    raise GmIdTableError(f"{source}, line {line_number}: {name} is not finite")
                row[name] = value
            row["line"] = line_number
            curves.setdefault(round(row["l_um"], 4), []).append(row)

        # VGS order
        for length, rows in curves.items():
            for previous, row in zip(rows, rows[1:]):
                if row["vgs"] <= previous["vgs"]:
                    raise GmIdTableError(f"{source}, line {row['line']}: VGS is not strictly "
                                         f"increasing within L = {length:g} um")
        return cls(curves, source)

    @property
    def lengths(self):
        return sorted(self.curves)

    def curve(self, length_um):
        key = round(length_um, 4)
        if key not in self.curves:
            known = ", ".join(f"{length:g}" for length in self.lengths)
            raise GmIdTableError(f"{self.source}: L = {length_um:g} um is not in the table "
                                 f"(it has {known} um)")
        return self.curves[key]

    def interpolate(self, gm_id, length_um):
        rows = self.curve(length_um)
        values = [row["gm_id"] for row in rows]
        low, high = min(values), max(values)
        if not low <= gm_id <= high:
            raise GmIdTableError(f"{self.source}: gm/ID {gm_id:g} is outside {low:.3g} to "
                                 f"{high:.3g} at L = {length_um:g} um")

        # Every crossing of the target is collected, because one value must map to one VGS.
        crossings = []
        for first, second in zip(rows, rows[1:]):
            if first["gm_id"] == second["gm_id"] == gm_id:
                raise GmIdTableError(f"{self.source}, line {second['line']}: gm/ID is flat "
                                     f"at {gm_id:g}, so VGS is not unique")
            if min(first["gm_id"], second["gm_id"]) <= gm_id <= max(first["gm_id"], second["gm_id"]):
                fraction = (gm_id - first["gm_id"]) / (second["gm_id"] - first["gm_id"])
                crossings.append((first, second, fraction))

        # A target on a row is met by both segments around it. The row's own VGS is taken.
        vgs_values = set()
        for first, second, fraction in crossings:
            if fraction in (0.0, 1.0):
                vgs_values.add(first["vgs"] if fraction == 0.0 else second["vgs"])
            else:
                vgs_values.add(first["vgs"] + fraction * (second["vgs"] - first["vgs"]))
        if len(vgs_values) > 1:
            lines = ", ".join(str(second["line"]) for _, second, _ in crossings)
            raise GmIdTableError(f"{self.source}: gm/ID is not monotonic in VGS at L = "
                                 f"{length_um:g} um, {gm_id:g} is crossed near lines {lines}")

        first, second, fraction = crossings[0]
        if second["gm_id"] > first["gm_id"]:
            raise GmIdTableError(f"{self.source}, line {second['line']}: gm/ID rises with VGS "
                                 f"where {gm_id:g} is read")
        if not 0 < first["id_per_um"] < second["id_per_um"]:
            raise GmIdTableError(f"{self.source}, line {second['line']}: current density must be "
                                 f"positive and rise with VGS where gm/ID {gm_id:g} is read")

        def blend(name):
            return first[name] + fraction * (second[name] - first[name])

        # Current density is interpolated on a log scale, since it is exponential in weak inversion.
        log_first = math.log(first["id_per_um"])
        log_second = math.log(second["id_per_um"])
        return {
            "vgs": blend("vgs"),
            "vds": blend("vds"),
            "id_per_um": math.exp(log_first + fraction * (log_second - log_first)),
            "gm_gds": blend("gm_gds"),
            "ft_ghz": blend("ft_ghz"),
            "cgg_per_um": blend("cgg_per_um"),
        }

    def size(self, gm_id, drain_current, length_um, finger_width_um=None, max_finger_width_um=None):
        for name, value in (("gm/ID", gm_id), ("drain current", drain_current),
                            ("length", length_um)):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise GmIdTableError(f"{name} must be a positive number, got {value!r}")
        if (finger_width_um is None) == (max_finger_width_um is None):
            raise GmIdTableError("give exactly one of finger_width_um and max_finger_width_um")
        finger_limit = finger_width_um if finger_width_um is not None else max_finger_width_um
        if not isinstance(finger_limit, (int, float)) or not math.isfinite(finger_limit) \
                or finger_limit < GRID_UM:
            raise GmIdTableError(f"finger width must be at least {GRID_UM} um, got {finger_limit!r}")

        # fingers
        point = self.interpolate(gm_id, length_um)
        ideal_width = drain_current / point["id_per_um"]
        if finger_width_um is not None:
            fingers = max(1, round(ideal_width / finger_width_um))
            finger_width = finger_width_um
        else:
            fingers = max(1, math.ceil(ideal_width / max_finger_width_um - 1e-9))
            finger_width = math.floor(ideal_width / fingers / GRID_UM + 1e-6) * GRID_UM
            if finger_width < GRID_UM:
                raise GmIdTableError(f"width {ideal_width:.4g} um is below one grid step")

        return OperatingPoint(
            length_um=length_um,
            gm_id=gm_id,
            drain_current=drain_current,
            width_um=fingers * finger_width,
            fingers=fingers,
            finger_width_um=finger_width,
            **point,
        )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size a MOS device from a gm/ID table.")
    parser.add_argument("table", type=Path)
    parser.add_argument("--gm-id", type=float, required=True, help="target gm/ID in 1/V")
    parser.add_argument("--current", type=float, required=True, help="drain current in A")
    parser.add_argument("--length", type=float, required=True, help="length in um")
    fingers = parser.add_mutually_exclusive_group(required=True)
    fingers.add_argument("--finger-width", type=float, help="fixed finger width in um")
    fingers.add_argument("--max-finger-width", type=float, help="largest finger width in um")
    arguments = parser.parse_args(argv)

    try:
        table = GmIdTable.from_csv(arguments.table)
        point = table.size(arguments.gm_id, arguments.current, arguments.length,
                           finger_width_um=arguments.finger_width,
                           max_finger_width_um=arguments.max_finger_width)
    except GmIdTableError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    print(point.describe())
    return 0


if __name__ == "__main__":
    sys.exit(main())
