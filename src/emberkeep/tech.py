import json
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from . import BuildError, project_root

GRID_NM = 5


def nm(value_um: float) -> int:
    """Micrometres to integer nanometres, refusing values off the 5 nm grid."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID_NM:
        raise BuildError(f"{value_um} um is not on the {GRID_NM / 1000} um grid")
    return value


def load_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise BuildError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{path}: {error}") from None


@cache
def rules(root: Path | None = None) -> dict[str, float]:
    """The kit's rule values, as copied into tech/sg13g2_rules.json."""
    path = (root or project_root()) / "tech" / "sg13g2_rules.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise BuildError(f"{path}: file not found; run make tech") from None
    except json.JSONDecodeError as error:
        raise BuildError(f"{path}: {error}") from None
    if "drc_rules" not in data:
        raise BuildError(f"{path}: no drc_rules table")
    return data["drc_rules"]


def rule_nm(name: str) -> int:
    table = rules()
    if name not in table:
        raise BuildError(f"rule {name} is not in tech/sg13g2_rules.json")
    return nm(table[name])


@dataclass(frozen=True)
class Template:
    """The row template in integer nanometres."""

    site_name: str
    site_width: int
    height: int
    m1_pitch: int
    rail_width: int
    pin_track_low: int
    pin_track_high: int
    side_clearance: int
    m2_pitch: int
    m2_offset: int
    nwell_bottom: int
    nwell_top: int
    nwell_overhang: int
    psd_rim: int
    psd_pmos_bottom: tuple[int, int]
    psd_pmos_top: int
    psd_closed_gap: int
    strip_width: int
    ptap_middle: tuple[int, int]
    ntap_middle: tuple[int, int]
    reserved_column_step: int
    inner_strip_sites_right: int
    pad: int
    strap_width: int
    nmos_band: tuple[int, int]
    pmos_band: tuple[int, int]
    nmos_gate_pad: tuple[int, int]
    pmos_gate_pad: tuple[int, int]
    first_gate_from_edge: int
    gate_length: int
    contact: int
    raw: dict

    def width(self, sites: int) -> int:
        return sites * self.site_width

    def reserved_columns(self, sites: int) -> list[int]:
        return list(range(0, sites, self.reserved_column_step))

    def contact_columns(self, sites: int) -> list[int]:
        """Reserved columns whose middle strips are contacted and strapped to the rails."""
        return self.reserved_columns(sites)[:1]

    def strip_columns(self, sites: int) -> list[int]:
        """Inner reserved columns that carry vertical tie strips."""
        if sites == 1:
            return []
        return [column for column in self.reserved_columns(sites)[1:]
                if sites - 1 - column >= self.inner_strip_sites_right]

    def psd_gap(self, pitch: int) -> int:
        """pSD left between two parallel ptap strips whose centres lie pitch apart."""
        return pitch - self.strip_width - 2 * self.psd_rim

    def least_sites_right(self) -> int:
        """Fewest sites right of an inner column whose ptap strip keeps its pSD apart from the right edge strip."""
        need = self.psd_closed_gap + self.strip_width + 2 * self.psd_rim - self.site_width // 2
        return max(1, need // self.site_width + 1)

    def vertical_strips(self, sites: int) -> list[int]:
        """Centres of the vertical tie strips of a cell of more than one site, left to right."""
        inner = [column * self.site_width + self.site_width // 2 for column in self.strip_columns(sites)]
        return [0, *inner, self.width(sites)]

    def m1_tracks(self) -> list[int]:
        return list(range(self.pin_track_low, self.pin_track_high + 1, self.m1_pitch))

    def m2_tracks(self, sites: int) -> list[int]:
        return [self.m2_offset + self.m2_pitch * k for k in range(sites)]


def _pair(values) -> tuple[int, int]:
    return nm(values[0]), nm(values[1])


@cache
def template(root: Path | None = None) -> Template:
    raw = load_toml((root or project_root()) / "tech" / "template.toml")
    try:
        site, m1, m2 = raw["site"], raw["metal1"], raw["metal2"]
        well, psd, strips = raw["nwell"], raw["psd"], raw["strips"]
        bands, device = raw["bands"], raw["device"]
        result = Template(
            site_name=site["name"],
            site_width=nm(site["width"]),
            height=nm(site["height"]),
            m1_pitch=nm(m1["pitch"]),
            rail_width=nm(m1["rail_width"]),
            pin_track_low=nm(m1["pin_track_low"]),
            pin_track_high=nm(m1["pin_track_high"]),
            side_clearance=nm(m1["side_clearance"]),
            m2_pitch=nm(m2["pitch"]),
            m2_offset=nm(m2["offset"]),
            nwell_bottom=nm(well["bottom"]),
            nwell_top=nm(well["top"]),
            nwell_overhang=nm(well["side_overhang"]),
            psd_rim=nm(psd["tie_rim"]),
            psd_pmos_bottom=(nm(psd["pmos_bottom_low"]), nm(psd["pmos_bottom_high"])),
            psd_pmos_top=nm(psd["pmos_top"]),
            psd_closed_gap=nm(psd["closed_gap"]),
            strip_width=nm(strips["width"]),
            ptap_middle=_pair(strips["ptap_middle"]),
            ntap_middle=_pair(strips["ntap_middle"]),
            reserved_column_step=int(strips["reserved_column_step"]),
            inner_strip_sites_right=int(strips["inner_strip_sites_right"]),
            pad=nm(strips["pad"]),
            strap_width=nm(strips["strap_width"]),
            nmos_band=_pair(bands["nmos"]),
            pmos_band=_pair(bands["pmos"]),
            nmos_gate_pad=_pair(bands["nmos_gate_pad"]),
            pmos_gate_pad=_pair(bands["pmos_gate_pad"]),
            first_gate_from_edge=nm(bands["first_gate_from_edge"]),
            gate_length=nm(device["length"]),
            contact=nm(device["contact"]),
            raw=raw,
        )
    except KeyError as error:
        raise BuildError(f"tech/template.toml: missing key {error}") from None
    if result.height != int(site["tracks"]) * result.m1_pitch:
        raise BuildError("tech/template.toml: height is not tracks times the Metal1 pitch")
    if result.site_width <= 0:
        raise BuildError(f"tech/template.toml: site width {result.site_width / 1000:.3f} um is not positive")
    if result.reserved_column_step < 1:
        raise BuildError(f"tech/template.toml: reserved_column_step {result.reserved_column_step} is below 1")

    # A pSD gap that Magic closes takes a hole out of the ptap ring.
    closed = f"(Magic closes pSD gaps of {result.psd_closed_gap / 1000:.3f} um and less, psd.closed_gap)"
    least = result.least_sites_right()
    if result.inner_strip_sites_right < least:
        raise BuildError(f"tech/template.toml: inner_strip_sites_right {result.inner_strip_sites_right} is below "
                         f"{least}, the fewest sites that keep the pSD of an inner ptap strip apart from the "
                         f"right edge strip {closed}")
    step_gap = result.psd_gap(result.reserved_column_step * result.site_width)
    if step_gap <= result.psd_closed_gap:
        raise BuildError(f"tech/template.toml: reserved_column_step {result.reserved_column_step} leaves "
                         f"{step_gap / 1000:.3f} um of pSD between neighbouring inner ptap strips {closed}")
    return result


def budget_problems(raw: dict, table: dict[str, float]) -> list[str]:
    """Height budget rows that break their rules, overlap, or sit off the grid."""
    problems = []
    spans = {}
    for row in raw.get("budget", []):
        name = row.get("name", "?")
        try:
            low, high = (nm(value) for value in row["span"])
        except (KeyError, ValueError, TypeError):
            problems.append(f"budget {name}: no span [from, to]")
            continue
        except BuildError as error:
            problems.append(f"budget {name}: {error}")
            continue
        if high < low:
            problems.append(f"budget {name}: span ends below its start")
        spans[name] = (low, high)
    for row in raw.get("budget", []):
        name = row.get("name", "?")
        if name not in spans or not row.get("rules"):
            continue
        missing = [rule for rule in row["rules"] if rule not in table]
        if missing:
            problems.append(f"budget {name}: unknown rules {', '.join(missing)}")
            continue
        need = sum(round(table[rule] * 1000) for rule in row["rules"])
        if "after" in row:
            other = spans.get(row["after"])
            if other is None:
                problems.append(f"budget {name}: no span {row['after']}")
                continue
            gap = spans[name][0] - other[1]
            against = row["after"]
        elif "before" in row:
            other = spans.get(row["before"])
            if other is None:
                problems.append(f"budget {name}: no span {row['before']}")
                continue
            gap = other[0] - spans[name][1]
            against = row["before"]
        else:
            problems.append(f"budget {name}: rules without after or before")
            continue
        if gap < need:
            problems.append(
                f"budget {name}: {gap / 1000:.3f} um from {against}, under "
                f"{' + '.join(row['rules'])} = {need / 1000:.3f} um")
    return problems
