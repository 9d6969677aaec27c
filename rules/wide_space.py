import argparse
import sys
from dataclasses import dataclass

import klayout.db as db


@dataclass(frozen=True)
class Rule:
    name: str
    layer: tuple
    space_um: float         # least space beside a wide line
    width_um: float         # a line wider than this is wide
    run_um: float           # over a parallel run longer than this


# SG13G2 Layout Rules, Metal1 (M1.e, M1.f) and Metaln (Mn.e, Mn.f), drawing layers
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
RULES = [Rule("M1.e", METALS["Metal1"], 0.22, 0.3, 1.0), Rule("M1.f", METALS["Metal1"], 0.6, 10.0, 10.0)]
for number in range(2, 6):
    layer = METALS[f"Metal{number}"]
    RULES += [Rule(f"M{number}.e", layer, 0.24, 0.39, 1.0), Rule(f"M{number}.f", layer, 0.6, 10.0, 10.0)]


class RuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Fault:
    rule: Rule
    space_um: float
    run_um: float
    x: float
    y: float

    def line(self, cell):
        return (f"{cell}: {self.rule.name}: {self.space_um:.3f} um beside a line wider than {self.rule.width_um:g} um, "
                f"over a run of {self.run_um:.3f} um, at ({self.x:.3f}, {self.y:.3f}); "
                f"the least is {self.rule.space_um:g} um")


def wide_part(metal, rule, dbu):
    """The metal that a square wider than the rule's width fits in."""
    half = round(rule.width_um / 2 / dbu)
    return metal.sized(-half).sized(half)


def projection(first, second):
    """Length of the first edge's shadow on the second."""
    direction = second.d()
    length = direction.length()
    ends = sorted(((point - second.p1).sprod(direction) / length for point in (first.p1, first.p2)))
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def check(layout, top, rules=RULES):
    """Every place where metal comes closer to a wide line of the same metal than its rule allows.

    Pairs are measured through any metal between them. With shielding on, the wide line's own copy
    among the metal hides every pair (KLayout 0.30), which is why the kit's deck reports none.
    """
    dbu = layout.dbu
    faults = []
    for rule in rules:
        metal = db.Region(top.begin_shapes_rec(layout.layer(*rule.layer))).merged()
        wide = wide_part(metal, rule, dbu)
        if wide.is_empty():
            continue
        space = round(rule.space_um / dbu)
        least_run = round(rule.run_um / dbu) + 1
        pairs = metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, least_run, None, False)
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted((str(pair.first), str(pair.second))))
            if key in seen:
                continue
            seen.add(key)
            centre = pair.bbox().center()
            run = max(projection(pair.first, pair.second), projection(pair.second, pair.first))
            faults.append(Fault(rule, pair.distance() * dbu, run * dbu, centre.x * dbu, centre.y * dbu))
    return sorted(faults, key=lambda fault: (fault.rule.name, fault.x, fault.y))


def load(path, cell=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {error}") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise RuleError(f"{path} has no cell {cell}")
        return layout, top
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, layout.cell(tops[0])


def main(argv):
    parser = argparse.ArgumentParser(prog="wide_space.py",
                                     description="Space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f)")
    parser.add_argument("paths", nargs="+", metavar="GDS")
    parser.add_argument("--cell", help="cell to check in every file; the file's one top cell by default")
    command = parser.parse_args(argv)

    total = 0
    for path in command.paths:
        try:
            layout, top = load(path, command.cell)
        except RuleError as error:
            sys.stderr.write(f"wide_space: {error}\n")
            return 2
        faults = check(layout, top)
        for fault in faults:
            print(fault.line(top.name))
        print(f"{top.name}: {len(faults)} faults in {len(RULES)} rules")
        total += len(faults)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
