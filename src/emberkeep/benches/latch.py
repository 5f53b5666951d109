from pathlib import Path

from .. import BuildError
from ..characterise import library
from ..characterise.model import Corner
from ..spice import model_lib
from .domino import Schematic, device_name, read_schematic

CELL = "ek_dice_dlhq_1"
PORTS = ("D", "GATE", "Q", "VDD", "VSS")
ELEMENTS_WITH_TWO_NETS = "CRLD"
NETLIST_CHOICES = ("schematic", "extracted")


def latch_netlist(choice: str, root: Path) -> Path:
    """The schematic, the netlist of make extract, or any other file by its path."""
    if choice == "schematic":
        return root / "schematics" / f"{CELL}.cdl"
    if choice == "extracted":
        return library.netlist(CELL, root)
    path = Path(choice)
    if not path.is_file():
        raise BuildError(f"netlist {path} not found; give schematic, extracted or a file")
    return path


def netlist_label(choice: str) -> str:
    """Run folder name of a netlist choice."""
    return choice if choice in NETLIST_CHOICES else Path(choice).stem


def read_latch(netlist: Path) -> Schematic:
    """The latch subcircuit of a schematic or an extracted netlist, with every pin it needs."""
    schematic = read_schematic(netlist)
    missing = [port for port in PORTS if port not in schematic.ports]
    if missing:
        raise BuildError(f"{schematic.name}: {Path(netlist).name} has no pin {', '.join(missing)}")
    return schematic


def nets(schematic: Schematic) -> set[str]:
    """Every net named inside the subcircuit body, in capitals.

    Magic writes internal nets in lower case (x1, gb1), so every name is
    compared in capitals.
    """
    found = set(schematic.ports)
    for line in schematic.lines:
        words = line.split()
        if not words or words[0][0] in "*.$":
            continue
        head = words[0].upper()
        device = schematic.devices.get(device_name(words[0]))
        if device is not None and device.element == words[0]:
            found.update(device.nets)
        elif head[0] in ELEMENTS_WITH_TWO_NETS and len(words) >= 4:
            found.update(word.upper() for word in words[1:3])
        elif head[0] == "X":
            positional = [word for word in words if "=" not in word]
            if len(positional) < 3:
                raise BuildError(f"{schematic.name}: {schematic.path.name}: instance without nets: {line.strip()}")
            found.update(word.upper() for word in positional[1:-1])
        else:
            raise BuildError(f"{schematic.name}: {schematic.path.name}: line not understood: {line.strip()}")
    return found


def subckt_copy(schematic: Schematic, exposed: tuple[str, ...] = (), writer: str = "emberkeep.benches.latch") -> str:
    """The subcircuit for ngspice, kit transistors as X lines, with `exposed` nets added to its port list."""
    known = nets(schematic)
    missing = [net for net in exposed if net.upper() not in known]
    if missing:
        raise BuildError(f"{schematic.name}: {schematic.path} has no net {', '.join(missing)}")
    doubled = [net for net in exposed if net.upper() in schematic.ports]
    if doubled:
        raise BuildError(f"{schematic.name}: {', '.join(doubled)} is a pin already")
    ports = [*schematic.ports, *(net.upper() for net in exposed)]
    out = [f"* {schematic.name} from {schematic.path.name}, written by {writer}",
           f".subckt {schematic.name} {' '.join(ports)}"]
    for line in schematic.lines:
        device = schematic.devices.get(device_name(line.split()[0]))
        out.append(device.line() if device is not None and device.element == line.split()[0] else line)
    out.append(".ends")
    return "\n".join(out) + "\n"


def deck_header(title: str, corner: Corner, include: str) -> list[str]:
    return [
        f"* {title}",
        f".lib {model_lib()} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {include}",
        "",
        "* SUPPLIES",
        f"VVDD vdd 0 {corner.vdd:g}",
        "VVSS vss 0 0",
    ]


def instance(schematic: Schematic, exposed: dict[str, str] | None = None) -> str:
    """XDUT on the top-level nets d, gate, q, vdd and vss, and `exposed` net to top-level net."""
    exposed = exposed or {}
    top = [port.lower() for port in schematic.ports] + list(exposed.values())
    return f"XDUT {' '.join(top)} {schematic.name}"
