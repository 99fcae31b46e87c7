"""Numbers with SPICE scale suffixes."""

import argparse
import math
import re

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)\s*", re.IGNORECASE)


def quantity(text):
    """A number such as 10u, 200f or 100.3e6, for argparse."""
    match = QUANTITY.fullmatch(text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number (a plain number, or with f p n u m k meg g)")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value
