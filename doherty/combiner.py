import math
from dataclasses import dataclass

from . import combiner_forms
from .relations import RelationError, number, positive


@dataclass(frozen=True)
class Combiner:
    """Values of the transformer combiner at one frequency. TF1 sits at the main cell, TF2 at the
    auxiliary cell; C1 and C2 are net of the cell output capacitance given."""
    r_opt: float
    r_load: float
    alpha: float
    frequency: float
    n1: float
    k1: float
    n2: float
    k2: float
    lp1: float
    lp2: float
    c1: float
    c2: float
    c3: float
    c4: float
    c5: float
    c_out_main: float
    c_out_aux: float
    z_lp_main: float
    z_lp_aux: float
    z_hp_aux: float

    @property
    def ls1(self):
        return self.n1 ** 2 * self.lp1

    @property
    def ls2(self):
        return self.n2 ** 2 * self.lp2


def _coupling(name, value):
    value = positive(name, value)
    if value >= 1:
        raise RelationError(f"{name} must lie in (0, 1), not {value}")
    return value


def _capacitance(name, value):
    if number(name, value) < 0:
        raise RelationError(f"{name} must be a finite capacitance of 0 or more, not {value!r}")
    return float(value)


def size(r_opt, r_load, n1, k1, n2, alpha=1.0, frequency=28e9, c_out_main=0.0, c_out_aux=0.0):
    """Combiner values for a load-pull optimum R_opt, a load R_L and the chosen turn ratios and k1."""
    r_opt = positive("r_opt", r_opt)
    r_load = positive("r_load", r_load)
    n1 = positive("n1", n1)
    k1 = _coupling("k1", k1)
    n2 = positive("n2", n2)
    alpha = positive("alpha", alpha)
    frequency = positive("frequency", frequency)
    c_out_main = _capacitance("c_out_main", c_out_main)
    c_out_aux = _capacitance("c_out_aux", c_out_aux)

    found = combiner_forms.values(r_opt, r_load, n1, k1, n2, alpha, 2 * math.pi * frequency)
    if not 0 < found["k2"] < 1:
        raise RelationError(f"k2 = {found['k2']} lies outside (0, 1)")
    for cell, name, c_out in (("main", "c1", c_out_main), ("auxiliary", "c2", c_out_aux)):
        if c_out >= found[name]:
            raise RelationError(f"the {cell} cell's output capacitance {c_out * 1e15:.1f} fF is not below "
                                f"{name.upper()} = {found[name] * 1e15:.1f} fF, so the combiner cannot absorb it")
    found["c1"] -= c_out_main
    found["c2"] -= c_out_aux
    return Combiner(r_opt=r_opt, r_load=r_load, alpha=alpha, frequency=frequency, n1=n1, k1=k1, n2=n2,
                    c_out_main=c_out_main, c_out_aux=c_out_aux, **found)


ROWS = (
    ("Lp1", "lp1", 1e-12, "pH", "TF1 primary"),
    ("Ls1", "ls1", 1e-12, "pH", "TF1 secondary, n1^2 Lp1"),
    ("k1", "k1", 1, "", "TF1 coupling"),
    ("C1", "c1", 1e-15, "fF", "main cell port, net of its output capacitance"),
    ("C3", "c3", 1e-15, "fF", "load node"),
    ("Lp2", "lp2", 1e-12, "pH", "TF2 primary"),
    ("Ls2", "ls2", 1e-12, "pH", "TF2 secondary, n2^2 Lp2"),
    ("k2", "k2", 1, "", "TF2 coupling"),
    ("C2", "c2", 1e-15, "fF", "auxiliary cell port, net of its output capacitance"),
    ("C4", "c4", 1e-15, "fF", "TF2 secondary"),
    ("C5", "c5", 1e-15, "fF", "series, TF2 secondary to load node"),
)


def table(combiner):
    """The values as a text table, one row each."""
    lines = [f"{'value':6} {'size':>10} {'unit':4}  where"]
    for label, attribute, scale, unit, where in ROWS:
        lines.append(f"{label:6} {getattr(combiner, attribute) / scale:10.4g} {unit:4}  {where}")
    return "\n".join(lines)
