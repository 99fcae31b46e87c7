"""Closed-form kernels of the switch into a capacitor, derived with sympy."""

import sympy

from roavol.model import MASKS

s1, s2, s3 = sympy.symbols("s1 s2 s3")
a1, a2, a3 = sympy.symbols("a1 a2 a3")
conductance, capacitance, k, body, delay = sympy.symbols("g C k n a", positive=True)
curvature = sympy.Symbol("c", real=True)

FREQUENCIES = {1: s1, 2: s2, 4: s3}
AMPLITUDES = {1: a1, 2: a2, 4: a3}


def _multilinear(expression):
    """Keep the terms in which no amplitude appears twice."""
    expression = sympy.expand(expression)
    kept = 0
    for term in sympy.Add.make_args(expression):
        powers = term.as_powers_dict()
        if all(powers.get(amplitude, 0) <= 1 for amplitude in (a1, a2, a3)):
            kept += term
    return kept


def _monomial(mask):
    return sympy.Mul(*(AMPLITUDES[bit] for bit in (1, 2, 4) if mask & bit))


def _frequency(mask):
    return sum(FREQUENCIES[bit] for bit in (1, 2, 4) if mask & bit)


def continuous():
    """Kernels H1(s1), H2(s1, s2) and H3(s1, s2, s3) of C y' = g (x - y) - (k n / 2)(x^2 - y^2) + (c / 6)(x^3 - y^3).

    The input is x = a1 e^(s1 t) + a2 e^(s2 t) + a3 e^(s3 t) and the output is
    found term by term, lower orders first (harmonic probing).
    """
    unknown = {mask: sympy.Symbol(f"y{mask}") for mask in MASKS}
    solved = {}
    x = a1 + a2 + a3
    for mask in MASKS:
        y = sum(_monomial(m) * solved.get(m, unknown[m]) for m in MASKS)
        derivative = sum(_monomial(m) * _frequency(m) * solved.get(m, unknown[m]) for m in MASKS)
        equation = _multilinear(capacitance * derivative - conductance * (x - y) + k * body / 2 * (x**2 - y**2)
                                - curvature / 6 * (x**3 - y**3))
        coefficient = sympy.Poly(equation, a1, a2, a3).coeff_monomial(_monomial(mask))
        solved[mask] = sympy.factor(sympy.solve(coefficient, unknown[mask])[0])
    return {1: solved[1], 2: sympy.factor(solved[3] / 2), 3: sympy.factor(solved[7] / 6)}


def sampling():
    """Kernels of x(t) read at t = -a x(t), the signal-dependent cut-off of section IV."""
    def x_at(t):
        return sum(AMPLITUDES[bit] * sympy.exp(FREQUENCIES[bit] * t) for bit in (1, 2, 4))

    # Each pass of the fixed point adds one order
    instant = 0
    for _ in range(3):
        instant = _multilinear(-delay * _taylor(x_at, instant))
    value = _multilinear(_taylor(x_at, instant))
    poly = sympy.Poly(value, a1, a2, a3)
    return {1: sympy.simplify(poly.coeff_monomial(a1)),
            2: sympy.factor(poly.coeff_monomial(a1 * a2) / 2),
            3: sympy.factor(poly.coeff_monomial(a1 * a2 * a3) / 6)}


def _taylor(function, instant):
    """function(instant) to third order in instant, which is small."""
    t = sympy.Symbol("t")
    expression = function(t)
    return sum(sympy.diff(expression, t, order).subs(t, 0) * instant**order / sympy.factorial(order)
               for order in range(4))
