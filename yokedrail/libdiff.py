import argparse
import dataclasses
import sys

from yokedrail.views import ViewError, read_library, rows, unquoted

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
KINDS = (*TIMING, *POWER, "capacitance", "leakage")
RELATIVE = 0.01
# Liberty times are in ns, so this is 1 ps.
ABSOLUTE_NS = 0.001


@dataclasses.dataclass(frozen=True)
class Difference:
    cell: str
    kind: str
    where: str
    old: float
    new: float

    def allowed(self):
        """The largest move that the figure may make: 1% of it, or 1 ps for a time if that is more."""
        return max(RELATIVE * abs(self.old), ABSOLUTE_NS if self.kind in TIMING else 0.0)

    def share(self):
        """The move over what is allowed, so that 1 is the edge of the tolerance."""
        moved = abs(self.new - self.old)
        if not self.allowed():
            return 0.0 if not moved else float("inf")
        return moved / self.allowed()

    def relative(self):
        return abs(self.new - self.old) / abs(self.old) if self.old else float("inf") if self.new else 0.0


def number(group, key, where):
    try:
        return float(group[key])
    except KeyError:
        raise ViewError(f"{where}: no {key}") from None
    except (TypeError, ValueError):
        raise ViewError(f"{where}: {key} is not a number") from None


def figures(library, path):
    """{cell: {(kind, where): value}} of every table entry, pin capacitance and leakage figure of a library."""
    found = {}
    for cell in library.get_groups("cell"):
        name, own = unquoted(cell.args[0]), {}
        where = f"{path}: cell {name}"
        if "cell_leakage_power" in cell:
            own["leakage", "cell_leakage_power"] = number(cell, "cell_leakage_power", where)
        for group in cell.get_groups("leakage_power"):
            own["leakage", f"when {unquoted(group['when'])}"] = number(group, "value", f"{where} leakage_power")
        for pin in cell.get_groups("pin"):
            pin_name = unquoted(pin.args[0])
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if key in pin:
                    own["capacitance", f"{pin_name} {key}"] = number(pin, key, f"{where} pin {pin_name}")
            for kind, tables in (("timing", TIMING), ("internal_power", POWER)):
                for group in pin.get_groups(kind):
                    related = unquoted(group["related_pin"])
                    for table_kind in tables:
                        for table in group.get_groups(table_kind):
                            at = f"{where} pin {pin_name} {kind} {related} {table_kind}"
                            for i, row in enumerate(rows(table, "values", at)):
                                for j, value in enumerate(row):
                                    own[table_kind, f"{pin_name} from {related} [{i}][{j}]"] = value
        found[name] = own
    return found


def differences(old_path, new_path, cells=None):
    """A Difference for every figure of the named cells (every cell of the new library if none), which both libraries
    must hold alike."""
    old, new = figures(read_library(old_path), old_path), figures(read_library(new_path), new_path)
    found = []
    for cell in cells or sorted(new):
        for path, library in ((old_path, old), (new_path, new)):
            if cell not in library:
                raise ViewError(f"{path}: no cell {cell}")
        if missing := sorted(set(old[cell]) ^ set(new[cell])):
            kind, where = missing[0]
            holder = new_path if (kind, where) in new[cell] else old_path
            raise ViewError(f"{cell}: {kind} {where} is only in {holder}")
        found += [Difference(cell, kind, where, value, new[cell][kind, where]) for (kind, where), value in old[cell].items()]
    return found


def worst(found):
    """{(cell, kind): the Difference nearest to or furthest past its tolerance}."""
    picked = {}
    for difference in found:
        key = (difference.cell, difference.kind)
        if key not in picked or difference.share() > picked[key].share():
            picked[key] = difference
    return picked


def report(old_path, new_path, cells=None):
    """A text table of the largest difference of each cell and kind, and whether every figure is within tolerance."""
    picked = worst(differences(old_path, new_path, cells))
    lines = [f"{new_path} against {old_path}", f"{'cell':16} {'kind':16} {'old':>12} {'new':>12} {'moved':>10} {'of tol':>7}  where"]
    for (cell, kind), difference in sorted(picked.items(), key=lambda item: (item[0][0], KINDS.index(item[0][1]))):
        lines.append(f"{cell:16} {kind:16} {difference.old:12.5g} {difference.new:12.5g} {difference.relative():10.3%} "
                     f"{difference.share():7.2f}  {difference.where}")
    within = all(difference.share() <= 1 for difference in picked.values())
    return "\n".join(lines + ["every figure is within tolerance" if within else "some figure is out of tolerance", ""]), within


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yokedrail.libdiff")
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--cell", action="append", dest="cells")
    args = parser.parse_args(argv)
    try:
        text, within = report(args.old, args.new, args.cells)
    except ViewError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
