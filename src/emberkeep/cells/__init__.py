from .inv import inverter
from .tap import tap
from .strip import strip
from .domino import Sizes, domino_or4
from .dice import dice_latch
from .dice_sizes import LATCH

# Domino sizes in um, chosen by the keeper sweep (doc/domino.rst)
FOOTED = Sizes(leg=0.65, foot=2.0, precharge=0.50, keeper=0.15, keeper_length=0.50, out_n=0.40, out_p=1.88)
FDSTDL = Sizes(leg=0.65, foot=2.0, precharge=0.50, keeper=0.15, keeper_length=0.50, out_n=0.40, out_p=1.88,
               n2=0.15, n3=0.15)

# Row cells of the library, by name, and the strip-only cells of the template test
GENERATORS = {
    "ek_inv_2": lambda: inverter("ek_inv_2", fingers=2, nmos_width=0.74, pmos_width=1.12),
    "ek_tap_1": lambda: tap("ek_tap_1"),
    "ek_dor4_foot_1": lambda: domino_or4("ek_dor4_foot_1", FOOTED),
    "ek_dor4_fdst_1": lambda: domino_or4("ek_dor4_fdst_1", FDSTDL, stack="dyn"),
    "ek_dice_dlhq_1": lambda: dice_latch("ek_dice_dlhq_1", LATCH),
}

TEMPLATE_CELLS = {
    "ek_strip_1": lambda: strip("ek_strip_1", 1),
    "ek_strip_2": lambda: strip("ek_strip_2", 2),
    "ek_strip_16": lambda: strip("ek_strip_16", 16),
    "ek_strip_25": lambda: strip("ek_strip_25", 25),
    "ek_strip_26": lambda: strip("ek_strip_26", 26),
    "ek_strip_48": lambda: strip("ek_strip_48", 48),
}

ALL = {**GENERATORS, **TEMPLATE_CELLS}
