"""Negotiated routing of wide cells on horizontal Metal1 runs and vertical Metal2 site tracks."""

import bisect
import heapq
from dataclasses import dataclass, field

from .. import BuildError

# ROUTING LEVELS (nm)
# Drain vias sit on the contact Metal1 at the NMOS and PMOS band edges. Runs
# are 0.21 um tall so that a Via1 fits with its enclosure. The two pad rows
# lie between RN2 and MA and between MC and RP1.
DRN, RN1, RN2, MA, MB, MC, RP1, RP2, DRP = range(9)
RUNS = (RN1, RN2, MA, MB, MC, RP1, RP2)
LEVEL_SPAN = {
    DRN: (525, 735),
    RN1: (915, 1125),
    RN2: (1305, 1515),
    MA: (2040, 2250),
    MB: (2430, 2640),
    MC: (2820, 3030),
    RP1: (3560, 3770),
    RP2: (3950, 4160),
    DRP: (4345, 4555),
}
LEVEL_NAME = {DRN: "DRN", RN1: "RN1", RN2: "RN2", MA: "MA", MB: "MB", MC: "MC", RP1: "RP1", RP2: "RP2", DRP: "DRP"}
NPAD_M1 = (1700, 1860)
PPAD_M1 = (3220, 3380)


def middle(level: int) -> int:
    low, high = LEVEL_SPAN[level]
    return (low + high) // 2


# SPACINGS (nm)
RUN_END = 145        # Metal1 past a via centre along a run
M1_SPACE = 180
BAR_HALF = 80        # vertical Metal1 of a stub or a gate join
PAD_HALF = 130       # Metal1 over a poly contact, with its end caps across
PAD_CLEAR = PAD_HALF + M1_SPACE + BAR_HALF
M2_CLEAR = 560       # least distance between via centres of two nets on one track
VIA_COST = 700
BEND_COST = 200
OFF_RUN = 4          # cost factor of a run other than a net's preferred one
SHARE_COST = 1500    # price of one unit of sharing or of history, in nm of wire
PRESSURE_GROWTH = 1.6


@dataclass
class Pad:
    """A poly contact in the NMOS (band "n") or PMOS (band "p") pad row."""
    net: str
    band: str
    x: int


@dataclass
class Router:
    """Negotiated routing: every net is routed again each pass, paying for the space it
    shares with other nets, and shared space grows dearer until no net shares any."""
    tracks: list[int]
    pads: list[Pad]
    left: int                     # least x of a run node
    right: int                    # greatest x of a run node
    preferred: dict = field(default_factory=dict)  # net -> run that its long stretches take
    fixed_m1: dict = field(default_factory=dict)   # (level, x) -> net, drawn before routing
    fixed_m2: dict = field(default_factory=dict)   # (level, track) -> net
    fixed_vias: set = field(default_factory=set)   # (net, level, track)
    fixed_verticals: set = field(default_factory=set)
    paths: dict = field(default_factory=dict)      # net -> list of paths

    def __post_init__(self):
        xs = {x for x in self.tracks if self.left <= x <= self.right}
        xs |= {pad.x for pad in self.pads}
        self.xs = sorted(xs)
        self.track_set = set(self.tracks)
        self.use_m1: dict = {}    # (level, x) -> {net: count}
        self.use_m2: dict = {}
        self.use_via: dict = {}   # (level, track) -> {net: count}
        self.history: dict = {}
        self.pressure = 1.0
        self.own_vias: set = set()
        # A run preferred by exactly one net is that net's alone.
        runs = {}
        for net, level in self.preferred.items():
            runs.setdefault(level, []).append(net)
        self.reserved = {level: nets[0] for level, nets in runs.items() if len(nets) == 1}

    # OCCUPANCY
    def ext(self, x: int) -> int:
        """Metal1 beyond a node: a via's enclosure on a track, a stub's half width elsewhere."""
        return RUN_END if x in self.track_set else BAR_HALF

    def xs_near(self, x: int, reach: int):
        start = bisect.bisect_right(self.xs, x - reach)
        for other in self.xs[start:]:
            if other - x >= reach:
                break
            yield other

    def m1_neighbours(self, level: int, x: int):
        """Run nodes on the same level whose Metal1 would come within M1.b of this node's."""
        reach = self.ext(x) + M1_SPACE
        for other in self.xs_near(x, reach + RUN_END):
            if abs(other - x) < reach + self.ext(other):
                yield other

    def m2_neighbours(self, level: int):
        y = middle(level)
        for other in range(DRN, DRP + 1):
            if abs(middle(other) - y) < M2_CLEAR:
                yield other

    def m1_blocked(self, net: str, level: int, x: int) -> bool:
        owner = self.reserved.get(level)
        if owner is not None and owner != net:
            return True
        return any(self.fixed_m1.get((level, other), net) != net for other in self.m1_neighbours(level, x))

    def m2_blocked(self, net: str, level: int, track: int) -> bool:
        return any(self.fixed_m2.get((other, track), net) != net for other in self.m2_neighbours(level))

    def via_blocked(self, net: str, level: int, track: int, own: set) -> bool:
        """Two vias on one track at neighbouring levels break V1.b, whatever their nets."""
        for other in (level - 1, level + 1):
            if any(v[1] == other and v[2] == track for v in self.fixed_vias):
                return True
            if (other, track) in own:
                return True
        return False

    def via_sharing(self, net: str, level: int, track: int) -> int:
        others = set()
        for other in (level - 1, level, level + 1):
            others.update(name for name in self.use_via.get((other, track), ()) if name != net)
        return len(others)

    def sharing(self, net: str, node) -> int:
        layer, level, x = node
        if layer == "m1":
            places = [(level, other) for other in self.m1_neighbours(level, x)]
            use = self.use_m1
        elif layer == "m2":
            places = [(other, x) for other in self.m2_neighbours(level)]
            use = self.use_m2
        else:
            return 0
        others = set()
        for place in places:
            others.update(name for name in use.get(place, ()) if name != net)
        return len(others)

    def crossing_free(self, band: str, x: int) -> bool:
        """A Metal1 vertical through a pad row that does not end on a pad keeps clear of every pad."""
        return all(pad.band != band or abs(pad.x - x) >= PAD_CLEAR for pad in self.pads)

    # GRAPH
    def neighbours(self, net: str, node):
        layer, level, x = node
        if layer == "m1":
            index = bisect.bisect_left(self.xs, x)
            weight = 1 if self.preferred.get(net, level) == level else OFF_RUN
            for step in (-1, 1):
                if 0 <= index + step < len(self.xs):
                    other = self.xs[index + step]
                    if not self.m1_blocked(net, level, other):
                        yield ("m1", level, other), abs(other - x) * weight
            if x in self.track_set and not self.m2_blocked(net, level, x) \
                    and not self.via_blocked(net, level, x, self.own_vias):
                yield ("m2", level, x), VIA_COST + self.via_sharing(net, level, x) * SHARE_COST * self.pressure
            for other_level in (level - 1, level + 1):
                if other_level not in RUNS or self.m1_blocked(net, other_level, x):
                    continue
                crossing = {(RN2, MA): "n", (MA, RN2): "n", (MC, RP1): "p", (RP1, MC): "p"}.get((level, other_level))
                if crossing and not self.crossing_free(crossing, x):
                    continue
                # MB stays whole through a group: gate joins climb in Metal2 there.
                if MB in (level, other_level) and any(abs(pad.x - x) < PAD_CLEAR for pad in self.pads):
                    continue
                yield ("m1", other_level, x), abs(middle(other_level) - middle(level)) + BEND_COST
            for index, pad in enumerate(self.pads):
                if pad.x == x and pad.net == net and level in ((RN2, MA) if pad.band == "n" else (MC, RP1)):
                    yield ("pad", index, x), BEND_COST
        elif layer == "m2":
            # Metal2 moves at least two levels at once, so that the vias at its ends
            # keep V1.b; the levels between must be free.
            for step in (-1, 1):
                other_level = level + step
                passed = 0
                while DRN <= other_level <= DRP and not self.m2_blocked(net, other_level, x):
                    passed += 1
                    if passed >= 2:
                        yield ("m2", other_level, x), abs(middle(other_level) - middle(level))
                    other_level += step
            if level in RUNS and not self.m1_blocked(net, level, x) \
                    and not self.via_blocked(net, level, x, self.own_vias):
                yield ("m1", level, x), VIA_COST + self.via_sharing(net, level, x) * SHARE_COST * self.pressure
        else:
            pad = self.pads[level]
            for run in ((RN2, MA) if pad.band == "n" else (MC, RP1)):
                if not self.m1_blocked(net, run, x):
                    yield ("m1", run, x), BEND_COST

    # FIXED SHAPES
    def fix_m2_column(self, net: str, track: int, low: int, high: int) -> list:
        nodes = []
        for level in range(low, high + 1):
            owner = self.fixed_m2.get((level, track))
            if owner is not None and owner != net:
                raise BuildError(f"Metal2 track {track} nm at {LEVEL_NAME[level]} holds {owner}, wanted for {net}")
            self.fixed_m2[(level, track)] = net
            nodes.append(("m2", level, track))
        return nodes

    def fix_bar(self, net: str, x: int, low: int, high: int) -> list:
        nodes = []
        for level in range(low, high + 1):
            if self.m1_blocked(net, level, x):
                raise BuildError(f"no room for the {net} bar at x={x} nm on {LEVEL_NAME[level]}")
            self.fixed_m1[(level, x)] = net
            nodes.append(("m1", level, x))
        for level in range(low, high):
            self.fixed_verticals.add((net, level, level + 1, x))
        return nodes

    # USE
    def occupy(self, net: str, path: list, sign: int) -> None:
        for layer, level, x in path:
            use = self.use_m1 if layer == "m1" else self.use_m2 if layer == "m2" else None
            if use is not None:
                self.count(use, (level, x), net, sign)
        for level, x in path_vias(path):
            self.count(self.use_via, (level, x), net, sign)

    @staticmethod
    def count(use: dict, place, net: str, sign: int) -> None:
        counts = use.setdefault(place, {})
        counts[net] = counts.get(net, 0) + sign
        if counts[net] <= 0:
            del counts[net]

    def rip(self, net: str) -> None:
        for path in self.paths.pop(net, []):
            self.occupy(net, path, -1)

    # SEARCH
    def route(self, terminals: dict[str, list[list]], order: list[str], passes: int) -> None:
        """Routes every net in order, again and again, until no two nets share space."""
        order = list(order)
        for _ in range(passes):
            for net in order:
                self.rip(net)
                groups = terminals[net]
                self.connect(net, groups[0], groups[1:])
            shared = self.shared_nodes()
            if not shared:
                return
            for node in shared:
                self.history[node] = self.history.get(node, 0) + 1
            self.pressure *= PRESSURE_GROWTH
            # Nets that share go first next time, so that a cycle of detours breaks.
            sharing = {net for node in shared for net in self.users(node)}
            order = [net for net in order if net in sharing] + [net for net in order if net not in sharing]
        names = sorted({net for node in shared for net in self.users(node)})
        raise BuildError(f"after {passes} passes nets still share space: {', '.join(names)}")

    def users(self, node) -> set:
        layer, level, x = node
        use = {"m1": self.use_m1, "m2": self.use_m2, "via": self.use_via}[layer]
        return set(use.get((level, x), ()))

    def shared_nodes(self) -> list:
        shared = []
        for (level, x), counts in self.use_m1.items():
            if len(counts) > 1 or counts and any(name not in counts for other in self.m1_neighbours(level, x)
                                                 for name in self.use_m1.get((level, other), ())):
                shared.append(("m1", level, x))
        for (level, x), counts in self.use_m2.items():
            if len(counts) > 1 or counts and any(name not in counts for other in self.m2_neighbours(level)
                                                 for name in self.use_m2.get((other, x), ())):
                shared.append(("m2", level, x))
        for (level, x), counts in self.use_via.items():
            near = set(counts)
            for other in (level - 1, level + 1):
                near.update(self.use_via.get((other, x), ()))
            if counts and len(near) > 1:
                shared.append(("via", level, x))
        return shared

    def connect(self, net: str, tree: list, targets: list[list]) -> None:
        """Joins a tree to every target group, nearest first."""
        tree = list(tree)
        remaining = [list(group) for group in targets]
        self.paths[net] = []
        self.own_vias = {(v[1], v[2]) for v in self.fixed_vias if v[0] == net}
        while remaining:
            goal = {node: index for index, group in enumerate(remaining) for node in group}
            path = self.search(net, tree, goal)
            if path is None:
                wanted = ", ".join(describe(group[0]) for group in remaining)
                raise BuildError(f"cannot route {net} to {wanted}")
            path = expand(path)
            self.own_vias |= set(path_vias(path))
            self.paths[net].append(path)
            self.occupy(net, path, +1)
            reached = goal[path[-1]]
            tree += path + remaining[reached]
            del remaining[reached]

    def search(self, net: str, sources: list, goal: dict):
        best = {}
        queue = []
        for node in sources:
            best[node] = 0
            heapq.heappush(queue, (0, node))
        parent = {}
        while queue:
            cost, node = heapq.heappop(queue)
            if cost > best.get(node, 1 << 60):
                continue
            if node in goal:
                path = [node]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            for other, step in self.neighbours(net, node):
                if other[0] == "pad" and other not in goal:
                    continue
                if node[0] == "m2" and other[0] == "m1":
                    # The via that ends a Metal2 stretch keeps V1.b from the one that began it.
                    entry = node
                    while entry in parent and parent[entry][0] == "m2":
                        entry = parent[entry]
                    start = parent.get(entry)
                    if start is not None and start[0] == "m1" and abs(start[1] - other[1]) <= 1:
                        continue
                penalty = (self.history.get(other, 0) + self.pressure * self.sharing(net, other)) * SHARE_COST
                total = cost + step + penalty
                if total < best.get(other, 1 << 60):
                    best[other] = total
                    parent[other] = node
                    heapq.heappush(queue, (total, other))
        return None

    # RESULT
    def shapes(self):
        """Metal1 and Metal2 nodes, vias, Metal1 verticals and pad stubs of the routed cell."""
        m1 = dict(self.fixed_m1)
        m2 = dict(self.fixed_m2)
        vias = set(self.fixed_vias)
        verticals = set(self.fixed_verticals)
        stubs = set()
        for net, paths in self.paths.items():
            for path in paths:
                for layer, level, x in path:
                    if layer == "m1":
                        m1[(level, x)] = net
                    elif layer == "m2":
                        m2[(level, x)] = net
                for level, x in path_vias(path):
                    vias.add((net, level, x))
                for before, after in zip(path, path[1:]):
                    kinds = {before[0], after[0]}
                    if kinds == {"m1", "m2"}:
                        continue
                    elif before[0] == after[0] == "m1" and before[1] != after[1]:
                        low, high = sorted((before[1], after[1]))
                        verticals.add((net, low, high, before[2]))
                    elif "pad" in kinds:
                        pad_node, run_node = (before, after) if before[0] == "pad" else (after, before)
                        stubs.add((net, pad_node[1], run_node[1]))
        return m1, m2, vias, verticals, stubs


def expand(path: list) -> list:
    """Fills the levels that a Metal2 jump passes."""
    result = [path[0]]
    for before, after in zip(path, path[1:]):
        if before[0] == after[0] == "m2" and abs(after[1] - before[1]) > 1:
            step = 1 if after[1] > before[1] else -1
            result += [("m2", level, before[2]) for level in range(before[1] + step, after[1], step)]
        result.append(after)
    return result


def path_vias(path: list) -> list:
    return [(before[1], before[2]) for before, after in zip(path, path[1:]) if {before[0], after[0]} == {"m1", "m2"}]


def describe(node) -> str:
    layer, level, x = node
    if layer == "pad":
        return f"pad at x={x} nm"
    return f"{layer} {LEVEL_NAME[level]} x={x} nm"
