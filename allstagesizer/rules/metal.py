# Spacing beside wide metal

from dataclasses import dataclass, field

import klayout.db as db

from .layout import Report, flat, kit_layers, kit_rule, position, read_gds, run

# Each metal with the kit's rules that set the space beside a wide line (space, width over _w, run over _cr)
RULES = (
    ("Metal1", "M1.e"), ("Metal1", "M1.f"),
    ("Metal2", "Mn.e"), ("Metal2", "Mn.f"),
    ("Metal3", "Mn.e"), ("Metal3", "Mn.f"),
    ("Metal4", "Mn.e"), ("Metal4", "Mn.f"),
    ("Metal5", "Mn.e"), ("Metal5", "Mn.f"),
    ("TopMetal2", "TM2.bR"),
)

# The least space is looked for out to this multiple of the rule's space
SEARCH = 10


@dataclass
class Rule:
    metal: str
    name: str
    space_um: float
    width_um: float
    run_um: float
    least_um: float = None
    where: str = ""
    violations: int = 0

    def __str__(self):
        limit = (f"{self.name}: {self.space_um:g} um beside lines wider than {self.width_um:g} um "
                 f"over a run above {self.run_um:g} um")
        if self.least_um is None:
            return f"{self.metal} {limit}, no such neighbour within {SEARCH * self.space_um:g} um"
        return f"{self.metal} {limit}, least {self.least_um:.3f} um at {self.where}"


@dataclass
class Result(Report):
    rules: list = field(default_factory=list)


def kit_rules():
    return [Rule(metal, name, kit_rule(name), kit_rule(f"{name}_w"), kit_rule(f"{name}_cr")) for metal, name in RULES]


def wide_lines(metal, rule, dbu):
    """The lines wider than the rule's width: what survives shrinking and regrowing by half the width."""
    half = round(rule.width_um / 2 / dbu)
    return metal.sized(-half).sized(half)


def spaces(metal, wide, rule, distance, dbu):
    """Edge pairs between the metal and its wide lines, closer than the distance.

    A pair counts only where its edges run side by side for more than the rule's run, as in the
    kit's deck. The check is not shielded, because the metal's own edges lie on every wide line's
    edges and would hide each neighbour from it.
    """
    return metal.separation_check(wide, distance, metrics=db.Metrics.Euclidian,
                                  min_projection=round(rule.run_um / dbu) + 1, shielded=False)


def check(gds, name=None):
    return run(_check, Result(), gds, name)


def _check(gds, name, result):
    rules = kit_rules()
    numbers = kit_layers(sorted({rule.metal for rule in rules}))
    layout, top = read_gds(gds, name)
    layers = flat(layout, top, numbers)
    dbu = layout.dbu

    for rule in rules:
        metal = layers[rule.metal]
        result.rules.append(rule)
        if metal.is_empty():
            result.lines.append(f"{rule.metal} {rule.name}: no {rule.metal} shapes")
            continue

        # Find the least space beside a wide line out to the search distance
        wide = wide_lines(metal, rule, dbu)
        near = min(spaces(metal, wide, rule, round(SEARCH * rule.space_um / dbu), dbu).each(),
                   key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom), default=None)
        if near is not None:
            rule.least_um = near.distance() * dbu
            rule.where = position(near.bbox(), layout)
        result.lines.append(str(rule))

        # Flag every pair under the rule's space
        for pair in spaces(metal, wide, rule, round(rule.space_um / dbu), dbu).each():
            rule.violations += 1
            result.failures.append(f"{rule.metal} {rule.name}: {pair.distance() * dbu:.3f} um at "
                                   f"{position(pair.bbox(), layout)}, under {rule.space_um:g} um")
