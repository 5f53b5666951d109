from emberkeep.characterise.model import (CONSTRAINT_SLEWS_NS, LOADS_PF, SLEWS_NS, Cell, Corner, Leakage,
                                          Library, Pin, PowerArc, Sequential, Table, TimingArc)

TYPICAL = Corner("tt", "tt", 1.2, 25.0)


def rounded(value: float) -> float:
    return float(f"{value:.6g}")


def grid(base: float, per_slew: float, per_load: float) -> Table:
    values = tuple(tuple(rounded(base + per_slew * slew + per_load * load) for load in LOADS_PF)
                   for slew in SLEWS_NS)
    return Table(SLEWS_NS, LOADS_PF, values)


def constraint(base: float, per_constrained: float, per_related: float) -> Table:
    values = tuple(tuple(rounded(base + per_constrained * constrained + per_related * related)
                         for related in CONSTRAINT_SLEWS_NS)
                   for constrained in CONSTRAINT_SLEWS_NS)
    return Table(CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS, values)


def passive(base: float, per_slew: float) -> Table:
    return Table(SLEWS_NS, None, tuple((rounded(base + per_slew * slew),) for slew in SLEWS_NS))


def inverter() -> Cell:
    delays = {
        "cell_rise": grid(0.0181234, 0.212345, 4.31234),
        "rise_transition": grid(0.0102345, 0.123456, 6.54321),
        "cell_fall": grid(0.0172345, 0.198765, 3.87654),
        "fall_transition": grid(0.00834567, 0.111111, 5.43219),
    }
    power = {
        "rise_power": grid(0.00262726, 0.00812345, -0.00123457),
        "fall_power": grid(0.00237915, 0.00765432, -0.00098765),
    }
    a = Pin("A", "input", capacitance=0.00567488, rise_capacitance=0.0057764,
            fall_capacitance=0.00557335, max_transition=2.5074)
    y = Pin("Y", "output", function="!A", max_capacitance=0.3,
            timing=[TimingArc("A", "combinational", "negative_unate", tables=delays)],
            power=[PowerArc("A", tables=power)])
    leakage = [Leakage("A&!Y", 164.83), Leakage("!A&Y", 87.0811)]
    return Cell("ek_inv_2", 14.112, [a, y], leakage, 125.956)


def tap() -> Cell:
    return Cell("ek_tap_1", 2.8224, flags={"dont_touch": True, "dont_use": True})


def flop() -> Cell:
    setup = {"rise_constraint": constraint(0.0612345, 0.123457, -0.0234568),
             "fall_constraint": constraint(0.0823456, 0.134568, -0.0345679)}
    hold = {"rise_constraint": constraint(-0.0562394, -0.0987654, 0.0456789),
            "fall_constraint": constraint(-0.0317875, -0.0876543, 0.0567891)}
    clock_to_q = {
        "cell_rise": grid(0.201234, 0.0512345, 4.12345),
        "rise_transition": grid(0.0223456, 0.0345678, 6.23456),
        "cell_fall": grid(0.187654, 0.0498765, 3.98765),
        "fall_transition": grid(0.0198765, 0.0323456, 5.87654),
    }
    clock = Pin("CLK", "input", clock=True, capacitance=0.00279631, rise_capacitance=0.00296996,
                fall_capacitance=0.00253584, max_transition=2.5074,
                power=[PowerArc(None, tables={"rise_power": passive(0.00412345, 0.00123457),
                                              "fall_power": passive(0.00398765, 0.00113457)})])
    data = Pin("D", "input", capacitance=0.00154954, max_transition=2.5074,
               timing=[TimingArc("CLK", "setup_rising", tables=setup),
                       TimingArc("CLK", "hold_rising", tables=hold)],
               power=[PowerArc(None, when="CLK", tables={"rise_power": passive(0.000412345, 0.000123457)}),
                      PowerArc(None, when="!CLK", tables={"rise_power": passive(-2.7158e-05, 0.000012345)})])
    q = Pin("Q", "output", function="IQ", max_capacitance=0.3,
            timing=[TimingArc("CLK", "rising_edge", "non_unate", tables=clock_to_q)])
    leakage = [Leakage(f"{'' if clock else '!'}CLK&{'' if d else '!'}D", 480.0 + 10 * clock + 3 * d)
               for clock in (0, 1) for d in (0, 1)]
    sequential = Sequential("ff", ("IQ", "IQN"), {"clocked_on": "CLK", "next_state": "D"})
    return Cell("ek_dff_case", 52.6176, [clock, data, q], leakage, 486.5, sequential)


def library() -> Library:
    return Library(TYPICAL, [inverter(), tap(), flop()])
