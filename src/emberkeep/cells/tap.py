from ..geometry import CellLayout
from .row import frame, supply_ports


def tap(name: str) -> CellLayout:
    cell = frame(name, 1)
    supply_ports(cell)
    return cell
