"""Design-intent checks that every generator runs before it writes anything."""

from .. import BuildError
from ..geometry import CellLayout
from ..tech import rule_nm, template


def check_device(cell: str, parameter: str, width: int, band: tuple[int, int]) -> None:
    least = rule_nm("Act_a")
    if width < least:
        raise BuildError(f"{cell}: parameter {parameter} {width / 1000:.3f} um is below Act.a {least / 1000:.3f} um")
    if width > band[1] - band[0]:
        raise BuildError(
            f"{cell}: parameter {parameter} {width / 1000:.3f} um does not fit the "
            f"{(band[1] - band[0]) / 1000:.3f} um device band")


def check_pins(cell: CellLayout) -> None:
    """Every signal pin covers a crossing of a Metal1 track with a Metal2 track."""
    t = template()
    for port in cell.ports:
        if port.use != "signal":
            continue
        crossings = [(x, y) for x in t.m2_tracks(cell.sites) for y in t.m1_tracks()
                     if port.rect.contains_point(x, y)]
        if not crossings:
            raise BuildError(f"{cell.name}: pin {port.name} covers no Metal1 and Metal2 track crossing")
