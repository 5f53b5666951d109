from dataclasses import dataclass, fields

from .. import BuildError

# LAYOUT LIMITS (um)
# One contact row per device in the generator's device bands.
NMOS_WIDTH = (0.30, 1.08)
PMOS_WIDTH = (1.10, 1.88)
LENGTH = 0.13


@dataclass(frozen=True)
class DiceSizes:
    """Channel widths of the DICE latch by device role, in um; every device is one finger at LENGTH."""

    clock_n: float         # both inverters of each local clock pair
    clock_p: float
    data_n: float          # every inverter between D and a DIn net
    data_p: float
    pass_n: float          # transmission gates
    pass_p: float
    loop_n: float
    loop_p: float
    out1_n: float          # X1 to NQ, and X3 to NQ3
    out1_p: float
    out2_n: float          # NQ to Q
    out2_p: float

    def __post_init__(self):
        for field in fields(self):
            width = getattr(self, field.name)
            low, high = NMOS_WIDTH if field.name.endswith("_n") else PMOS_WIDTH
            if not low - 1e-9 <= width <= high + 1e-9:
                raise BuildError(f"DICE size {field.name} = {width:g} um lies outside {low:g} to {high:g} um")

    def width(self, device: str) -> float:
        return getattr(self, ROLES[device])

    def total(self) -> float:
        """Sum of the widths of every device of the latch, in um."""
        return sum(self.width(device) for device in ROLES)


def device_roles() -> dict[str, str]:
    """Device name of schematics/ek_dice_dlhq_1.cdl to its field of DiceSizes."""
    roles = {}
    for node in range(1, 5):
        data = [f"DB{node}", f"DI{node}"] if node in (1, 3) else [f"DI{node}"]
        groups = [("clock", [f"CKB{node}", f"CK{node}"]), ("data", data),
                  ("pass", [f"T{node}"]), ("loop", [f"L{node}"])]
        for role, stems in groups:
            for stem in stems:
                roles[f"MN{stem}"] = f"{role}_n"
                roles[f"MP{stem}"] = f"{role}_p"
    for stem, role in (("Q1", "out1"), ("Q3", "out1"), ("Q", "out2")):
        roles[f"MN{stem}"] = f"{role}_n"
        roles[f"MP{stem}"] = f"{role}_p"
    return roles


ROLES = device_roles()

LATCH = DiceSizes(
    clock_n=0.30, clock_p=1.10,
    data_n=0.30, data_p=1.10,
    pass_n=0.30, pass_p=1.10,
    loop_n=0.30, loop_p=1.10,
    out1_n=0.30, out1_p=1.10,
    out2_n=0.50, out2_p=1.10,
)
