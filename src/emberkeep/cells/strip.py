from .. import BuildError
from ..geometry import CellLayout
from .row import frame, supply_ports


def strip(name: str, sites: int) -> CellLayout:
    if sites < 1:
        raise BuildError(f"{name}: parameter sites {sites} must be at least 1")
    cell = frame(name, sites)
    supply_ports(cell)
    return cell
