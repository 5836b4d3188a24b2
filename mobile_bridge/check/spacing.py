import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db

from ..kit import KitError, load_kit

METALS = (("Metal1", "M1"), ("Metal2", "M2"), ("Metal3", "M3"), ("Metal4", "M4"), ("Metal5", "M5"))
WIDE_RULES = ("e", "f")
SHOWN = 3


class SpacingError(Exception):
    pass


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: int
    run: int
    space: int


@dataclass(frozen=True)
class Violation:
    rule: str
    count: int
    places: tuple

    def __str__(self):
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in self.places)
        more = f" and {self.count - len(self.places)} more" if self.count > len(self.places) else ""
        return f"{self.rule}: {self.count} at {shown}{more}"


def wide_rules(kit):
    rules = []
    for layer, prefix in METALS:
        for letter in WIDE_RULES:
            def nm(suffix):
                return round(kit.rule(f"{prefix}.{letter}{suffix}") * 1000)

            rules.append(WideRule(f"{prefix}.{letter}", layer, nm("_w"), nm("_cr"), nm("")))
    return rules


def check_region(region, rule):
    """Edge pairs closer than the rule's space, over a run longer than its run, where one side lies
    on a part of the metal wider than its width."""
    merged = region.merged()
    half = rule.width // 2
    wide = merged.sized(-half).sized(half) & merged
    narrow = merged - wide

    # The kit's deck checks metal against its own wide part with one separation check, which
    # passes two wide lines side by side, so wide against wide is a space check of its own.
    args = (rule.space, False, klayout.db.Metrics.Projection, None, rule.run + 1, None)
    pairs = wide.space_check(*args)
    pairs += narrow.separation_check(wide, *args)
    return pairs


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"{path}: no such layout")
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError(f"{path}: not a readable layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SpacingError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def check_layout(path, kit):
    layout, top = read_top(path)
    return check_cell(layout, top, kit)


def check_cell(layout, top, kit):
    if abs(layout.dbu - 0.001) > 1e-12:
        raise SpacingError(f"{top.name}: database unit {layout.dbu} um, 0.001 um expected")
    violations = []
    for rule in wide_rules(kit):
        index = layout.find_layer(*kit.layer(rule.layer))
        if index is None:
            continue
        pairs = check_region(klayout.db.Region(top.begin_shapes_rec(index)), rule)
        if pairs.count():
            places = tuple((pair.first.p1.x * 0.001, pair.first.p1.y * 0.001)
                           for pair in list(pairs.each())[:SHOWN])
            violations.append(Violation(rule.name, pairs.count(), places))
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mobile_bridge.check.spacing")
    parser.add_argument("layouts", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        kit = load_kit()
        failed = False
        for path in args.layouts:
            violations = check_layout(path, kit)
            for violation in violations:
                print(f"{path.stem}/{violation}")
            print(f"{path.stem}: {'FAIL' if violations else 'PASS'} wide-line spacing")
            failed = failed or bool(violations)
    except (SpacingError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
