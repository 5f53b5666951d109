import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from emberkeep.spice import run_deck

HERE = Path(__file__).resolve().parent
RUNS = HERE.parents[1] / "build" / "review"
VDD = 1.2
JOBS = 2
STEPS = 10
STORED = {0: "0101", 1: "1010"}

# Each gate net is hit in the direction that opens its write gates. The other
# direction drives the net past its own rail and leaves the gates off.
LATCH_VARIANTS = [
    ("two halves", {"split": 2, "wiring": 0}, {"g12": 1, "gb12": -1, "g34": 1, "gb34": -1}),
    ("two halves, ring reversed", {"split": 2, "wiring": 1}, {"g12": 1, "gb12": -1, "g34": 1, "gb34": -1}),
    ("one pair per node", {"split": 4, "wiring": 0},
     {f"{net}{node}": sign for node in range(1, 5) for net, sign in (("g", 1), ("gb", -1))}),
]
CLOCK_CHARGES = (30, 300)
PAIRS = [(1, 2), (2, 3), (3, 4), (4, 1), (1, 3), (2, 4), (1,), (2,), (3,), (4,)]
CHARGE_RANGE = (1.0, 1000.0)
SETUP_RANGE = (500.0, -200.0)  # ps from A falling to CLK rising, passing end first
CLK_RISE_PS = 1000.0
SETUP_CRITERIA = [  # figure, limit, sign of a failing excess
    ("x_peak", 0.1 * VDD, 1, "X stays below 10% of VDD"),
    ("x_end", 0.5 * VDD, 1, "X is low at the end of evaluation"),
    ("dyn_low", 0.9 * VDD, -1, "DYN stays above 90% of VDD"),
]

lock = threading.Lock()
run_count = 0


def configure(deck_name: str, **params) -> str:
    deck = (HERE / deck_name).read_text()
    for name, value in params.items():
        deck, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", deck, flags=re.M)
        if count != 1:
            raise ValueError(f"{deck_name} has no single .param {name}")
    return deck


def simulate(deck_name: str, run_name: str, **params) -> dict[str, float]:
    global run_count
    with lock:
        run_count += 1
    folder = RUNS / run_name
    return run_deck(configure(deck_name, **params), folder, folder.name)


def search(flips, good: float, bad: float, geometric: bool = False) -> tuple[float, float, str]:
    """Bisect between a value that passes and one that fails, after checking both."""
    if not flips(bad):
        return good, bad, "never fails"
    if flips(good):
        return good, bad, "always fails"
    for _ in range(STEPS):
        middle = math.sqrt(good * bad) if geometric else (good + bad) / 2
        if flips(middle):
            bad = middle
        else:
            good = middle
    return good, bad, ""


def fixed(value: float, digits: int) -> str:
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def rst_table(headers: list[str], rows: list[list[str]]) -> str:
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(headers), rule, *(line(row) for row in rows), rule])


# LATCH
def bits(values: dict[str, float], when: str) -> str:
    return "".join("1" if values[f"x{node}_{when}"] > VDD / 2 else "0" for node in range(1, 5))


def latch(run_name: str, stored: int, **params) -> tuple[str, str, dict[str, float]]:
    values = simulate("dice_latch.sp", run_name, stored=stored, **params)
    if bits(values, "before") != STORED[stored] or (values["q_before"] > VDD / 2) != (stored == 1):
        raise RuntimeError(f"{run_name}: latch did not hold {STORED[stored]} before the hit")
    after = bits(values, "after")
    q_bit = "1" if values["q_after"] > VDD / 2 else "0"
    if q_bit != after[0]:
        after += f" Q={q_bit}"
    return after, bits(values, "end"), values


def clock_hit(label: str, params: dict, net: str, sign: int, stored: int, charge: int):
    name = f"case1/{label.replace(' ', '_').replace(',', '')}/{net}_{STORED[stored]}_{charge}fC"
    after, end, _ = latch(name, stored, **params, **{f"q_{net}": sign * charge})
    return after, end


def pair_search(pair: tuple[int, ...], stored: int):
    pattern = STORED[stored]
    name = f"case4/{pattern}_{'_'.join(f'x{node}' for node in pair)}"
    runs = []

    def flips(charge: float) -> bool:
        # A node at 1 is pulled down and a node at 0 is pulled up.
        hits = {f"q_x{node}": (-charge if pattern[node - 1] == "1" else charge) for node in pair}
        after, _, values = latch(f"{name}/run{len(runs)}", stored, **hits)
        runs.append(values)
        return after != pattern

    low, high, status = search(flips, *CHARGE_RANGE, geometric=True)
    return low, high, status, len(runs), runs[0]["charge_x1"]


# DOMINO
def domino(run_name: str, setup_ps: float) -> dict[str, float]:
    return simulate("domino_or4.sp", run_name, a_fall=f"{CLK_RISE_PS - setup_ps:.4f}p")


def setup_search(figure: str, limit: float, sense: int):
    runs = []

    def fails(setup_ps: float) -> bool:
        runs.append(setup_ps)
        return sense * (domino(f"case3/{figure}/run{len(runs)}", setup_ps)[figure] - limit) > 0

    good, bad, status = search(fails, *SETUP_RANGE)
    if status:
        raise RuntimeError(f"setup search on {figure}: bracket {SETUP_RANGE} ps {status}")
    return good, bad, len(runs)


# MASTER
MASTER_RUNS = [  # data path, fix, D, CLK
    ("plan", 0, 1, 0), ("plan", 0, 0, 0), ("gated data", 1, 1, 0), ("gated data", 1, 0, 0),
    ("plan", 0, 1, 1), ("gated data", 1, 1, 1),
]


def master(label: str, fix: int, d_level: int, clk_level: int) -> dict[str, float]:
    name = f"case5/{label.replace(' ', '_')}_d{d_level}_clk{clk_level}"
    return simulate("dice_master.sp", name, fix=fix, d_level=d_level, clk_level=clk_level)


# REPORT
def print_clock_hits(results: dict) -> None:
    print("\nCASE 1: hits on the local clock nets of the latch (state 2 ns after the hit)\n")
    rows = []
    for label, _, nets in LATCH_VARIANTS:
        flips = 0
        for net, sign in nets.items():
            row = [label, net, "up" if sign > 0 else "down"]
            for stored in STORED:
                for charge in CLOCK_CHARGES:
                    after, end = results[("clock", label, net, stored, charge)]
                    flipped = after != STORED[stored]
                    flips += flipped
                    row.append(("flip " if flipped else "held ") + after + ("" if end == after else f" then {end}"))
            rows.append(row)
        print(f"{label}: {flips} flips in {len(nets) * len(STORED) * len(CLOCK_CHARGES)} runs")
    headers = ["circuit", "net", "hit"] + [f"{STORED[stored]}, {charge} fC" for stored in STORED for charge in CLOCK_CHARGES]
    print(rst_table(headers, rows))


def print_domino(results: dict) -> None:
    print("\nCASE 3: footed domino OR4, A falls 200 ps after CLK rises\n")
    values = results[("domino",)]
    print(rst_table(["figure", "value"], [
        ["V(X) at 1.5 ns (300 ps after A falls)", f"{values['x_1p5']:.3f} V"],
        ["V(X) at 5.9 ns (end of evaluation)", f"{values['x_end']:.3f} V"],
        ["V(DYN) at 5.9 ns", f"{values['dyn_end']:.3f} V"],
        ["V(X) at 7 ns (after precharge)", f"{values['x_after_precharge']:.3f} V"],
    ]))
    rows = []
    for figure, _, _, text in SETUP_CRITERIA:
        good, bad, count = results[("setup", figure)]
        rows.append([text, f"{good:.1f}", f"{bad:.1f}", count])
    print("\nSetup from A falling (50%) to CLK rising (50%); negative means A may fall after CLK rises\n")
    print(rst_table(["criterion", "passes at ps", "fails at ps", "runs"], rows))


def print_pairs(results: dict) -> None:
    print("\nCASE 4: least charge that flips the latch, hits together on each node listed\n")
    rows = []
    for pair in PAIRS:
        row = [", ".join(f"X{node}" for node in pair)]
        for stored in STORED:
            low, high, status, count, _ = results[("pair", pair, stored)]
            if status == "never fails":
                row.append(f"above {high:.0f}")
            elif status == "always fails":
                row.append(f"below {low:.0f}")
            else:
                row.append(f"{high:.3g} ({low:.3g} held)")
            row.append(str(count))
        rows.append(row)
    print(rst_table(["nodes", "0101 fC", "runs", "1010 fC", "runs"], rows))
    injected = results[("pair", (1,), 0)][4]
    print(f"\ninjected charge on X1: {injected * 1e15:.1f} fC for {CHARGE_RANGE[1]:.0f} fC asked")


def print_master(results: dict) -> None:
    print("\nCASE 5: master stage held in reset (RESET_B low), currents in uA, nodes in V\n")
    rows = []
    for run in MASTER_RUNS:
        label, _, d_level, clk_level = run
        values = results[("master", *run)]
        nodes = " ".join(fixed(values[f"m{node}_reset"], 2) for node in range(1, 5))
        written = " ".join(fixed(values[f"m{node}_before"], 2) for node in range(1, 5))
        reached = all((values[f"m{node}_reset"] > VDD / 2) == (node % 2 == 0) for node in range(1, 5))
        rows.append([label, "high" if d_level else "low", "high" if clk_level else "low",
                     fixed(-values["i_reset"] * 1e6, 2),
                     " ".join(fixed(values[f"i_m{node}"] * 1e6, 1) for node in range(1, 5)),
                     fixed(-values["i_before"] * 1e6, 3), written, nodes, "yes" if reached else "no"])
    print(rst_table(["data path", "D", "CLK", "supply", "M1..M4 reset devices", "supply before",
                     "M1..M4 before", "M1..M4 in reset", "reset value"], rows))


def main() -> int:
    start = time.monotonic()
    jobs = {}
    for stored in STORED:
        for pair in PAIRS:
            jobs[("pair", pair, stored)] = (pair_search, pair, stored)
    for figure, limit, sense, _ in SETUP_CRITERIA:
        jobs[("setup", figure)] = (setup_search, figure, limit, sense)
    for label, params, nets in LATCH_VARIANTS:
        for net, sign in nets.items():
            for stored in STORED:
                for charge in CLOCK_CHARGES:
                    jobs[("clock", label, net, stored, charge)] = (clock_hit, label, params, net, sign, stored, charge)
    jobs[("domino",)] = (domino, "case3/a_falls_200ps_late", -200.0)
    for run in MASTER_RUNS:
        jobs[("master", *run)] = (master, *run)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(job[0], *job[1:]) for key, job in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}

    print_clock_hits(results)
    print_domino(results)
    print_pairs(results)
    print_master(results)
    seconds = time.monotonic() - start
    print(f"\n{run_count} ngspice runs in {seconds:.0f} s on {JOBS} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
