from .inv import inverter
from .tap import tap
from .strip import strip

# Row cells of the library, by name, and the strip-only cells of the template test
GENERATORS = {
    "ek_inv_2": lambda: inverter("ek_inv_2", fingers=2, nmos_width=0.74, pmos_width=1.12),
    "ek_tap_1": lambda: tap("ek_tap_1"),
}

TEMPLATE_CELLS = {
    "ek_strip_1": lambda: strip("ek_strip_1", 1),
    "ek_strip_2": lambda: strip("ek_strip_2", 2),
    "ek_strip_16": lambda: strip("ek_strip_16", 16),
}

ALL = {**GENERATORS, **TEMPLATE_CELLS}
