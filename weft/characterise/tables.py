"""Table indices, the arcs and constraints of a cell, and the tables filled from the runs'
figures."""

import itertools
from dataclasses import dataclass, field

from weft.characterise import logic

# input transition in ns, output load in fF. The 5 ps point holds the fall of weft_c2m's
# outputs, whose pair is switched by full-swing gates.
TRANSITIONS = (0.005, 0.02, 0.05, 0.12, 0.3, 0.75)
LOADS = (1.0, 3.0, 8.0, 20.0, 50.0)

# data (constrained pin) and clock (related pin) transitions of setup and hold, in ns. Both
# are points of TRANSITIONS, so the delay that a setup search pushes out is a table entry.
CONSTRAINT_TRANSITIONS = (0.02, 0.3)


class TableError(Exception):
    pass


def slowest(values):
    """The delay or transition a table gives where several side states make one edge."""
    values = list(values)
    if not values:
        raise TableError("no value to choose from")
    return max(values)


def point_name(row, column):
    return f"transition {TRANSITIONS[row]:g} ns, load {LOADS[column]:g} fF"


@dataclass
class Arc:
    """The timing of one output from one input pin; tables are keyed by output edge."""

    output: str
    related: str
    sense: str
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    timing_type: str = "combinational"


@dataclass
class Constraint:
    """A setup or hold check of one input pin against a clock pin. Tables are keyed by the
    constrained pin's edge, rows by its transition and columns by the clock's, in ns."""

    pin: str
    related: str
    timing_type: str
    values: dict = field(default_factory=dict)


def side_states(cell, group):
    """Every level of the other input groups."""
    others = [other for other in logic.input_groups(cell) if other != group]
    return list(itertools.product((0, 1), repeat=len(others)))


def sense_of(cell, group, output):
    """positive_unate when the output follows the group's true pin, negative_unate when it is
    opposite, None when the group never moves it; raises TableError when that depends on the
    other inputs."""
    tree = logic.parse(cell.function[output])
    others = [other for other in logic.input_groups(cell) if other != group]
    found = set()
    for side in side_states(cell, group):
        base = logic.levels_of(others, side)
        low = logic.evaluate(tree, base | logic.levels_of([group], [0]))
        high = logic.evaluate(tree, base | logic.levels_of([group], [1]))
        if low != high:
            found.add("positive_unate" if high else "negative_unate")
    if len(found) > 1:
        raise TableError(f"{cell.name}: {output} is not unate in {group[0]}")
    return found.pop() if found else None


def flip(sense):
    return {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[sense]


def empty():
    return [[None] * len(LOADS) for _ in TRANSITIONS]


def build_arcs(cell, results):
    """Arcs from results {(group, side, row, column): {(input edge, output): (delay, slew)}},
    with each entry the slowest side state. An arc from a complement pin has the tables of
    its true pin's, since the two pins move together."""
    arcs = []
    for group in logic.input_groups(cell):
        for output in logic.outputs(cell):
            sense = sense_of(cell, group, output)
            if sense is None:
                continue
            delay = {"rise": empty(), "fall": empty()}
            transition = {"rise": empty(), "fall": empty()}
            for row, column in itertools.product(range(len(TRANSITIONS)), range(len(LOADS))):
                for input_edge in ("rise", "fall"):
                    found = [results[group, side, row, column].get((input_edge, output))
                             for side in side_states(cell, group)]
                    found = [value for value in found if value]
                    if not found:
                        continue
                    output_edge = input_edge if sense == "positive_unate" else (
                        "fall" if input_edge == "rise" else "rise")
                    delay[output_edge][row][column] = slowest(value[0] for value in found)
                    transition[output_edge][row][column] = slowest(value[1] for value in found)
            for edge in ("rise", "fall"):
                holes = [point_name(row, column) for row, column in
                         itertools.product(range(len(TRANSITIONS)), range(len(LOADS)))
                         if delay[edge][row][column] is None]
                if holes:
                    raise TableError(f"{cell.name}: no {edge} of {output} from {group[0]} "
                                     f"at {holes[0]}")
            arcs.append(Arc(output, group[0], sense, delay, transition))
            for complement in group[1:]:
                arcs.append(Arc(output, complement, flip(sense), delay, transition))
    return arcs


def check_transitions(cell_name, corner_name, arcs):
    """The output transitions of the fastest input edge must lie inside the transition index,
    so that a cell's own output is a point the tables hold; raises TableError naming the
    first that does not."""
    low, high = TRANSITIONS[0], TRANSITIONS[-1]
    for arc in arcs:
        for edge in ("rise", "fall"):
            for column, value in enumerate(arc.transition[edge][0]):
                if not low <= value <= high:
                    raise TableError(
                        f"{cell_name} at {corner_name}: the {edge} transition of {arc.output} "
                        f"is {value:.4g} ns at {point_name(0, column)}, outside the "
                        f"transition index {low:g} to {high:g} ns")
