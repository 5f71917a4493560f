"""Cell characteriser"""

from dataclasses import dataclass, field
from pathlib import Path

from ..layout import cell as cell_description
from ..layout import frame
from ..layout.cell import CellError
from ..layout.kit import read_toml
from ..spice.errors import SpiceError
from ..spice.extract import extract as signoff_extract
from ..spice.run import run_decks
from ..views.build import SUPPLIES
from . import decks
from .arcs import EDGES, ArcError, cell_logic, condition
from .expression import ExpressionError

SIGNOFF_CONFIG = Path("signoff") / "knit_slice.toml"
EXTRACTED = Path("build") / "extracted"


class CharacteriseError(Exception):
    pass


@dataclass
class State:
    """The tables of one side state, written under its when and sdf_cond."""
    when: str
    sdf_cond: str
    sense: str
    tables: dict = field(default_factory=dict)


@dataclass
class Timing:
    """The arcs from one input rail to one output: its side states' tables and the default arc."""
    pin: str
    sense: str
    sides: dict
    states: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)


@dataclass
class Output:
    pin: str
    function: str
    kind: str
    timings: list = field(default_factory=list)
    max_capacitance: float = None


@dataclass
class CellResult:
    name: str
    area: float
    spacer: bool
    leakage: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    outputs: list = field(default_factory=list)
    kinds: dict = field(default_factory=dict)

    @property
    def mean_leakage(self):
        return sum(value for _, value in self.leakage) / len(self.leakage) if self.leakage else 0.0


@dataclass
class Prepared:
    spec: object
    logic: object
    netlist: object


def legal_expressions(root):
    """The legal expression of each cell, from the sign-off configuration, where it stays."""
    path = Path(root) / SIGNOFF_CONFIG
    data = read_toml(path, "sign-off configuration", CharacteriseError)
    found = {}
    for entry in data.get("cell", []):
        if isinstance(entry, dict) and "legal" in entry:
            found[entry.get("name")] = entry["legal"]
    return found


def extract(root, names, folder, jobs, report):
    """Write FOLDER/extracted/CELL.spice for the named cells with signoff, the netlists that signoff simulates."""
    try:
        return signoff_extract(root, names, folder, jobs, report)
    except SpiceError as error:
        raise CharacteriseError(str(error)) from None


def spacer(name, cells_folder):
    try:
        return cell_description.read(Path(cells_folder) / name / "cell.toml", name).spacer
    except CellError as error:
        raise CharacteriseError(str(error)) from None


def prepare(names, root, cells_folder, extracted, report):
    """Each cell's description, arcs and extracted netlist, checked against one another."""
    legal = legal_expressions(root)
    prepared = {}
    for name in names:
        try:
            spec = cell_description.read(Path(cells_folder) / name / "cell.toml", name)
        except CellError as error:
            raise CharacteriseError(str(error)) from None
        if spec.spacer:
            prepared[name] = Prepared(spec, None, None)
            continue
        try:
            logic = cell_logic(spec, legal.get(name))
            netlist = decks.read_netlist((Path(extracted) / f"{name}.spice").resolve(), name)
        except (ArcError, ExpressionError, SpiceError) as error:
            raise CharacteriseError(str(error)) from None

        # Refuse a netlist whose pins differ from the description
        signals = [port for port in netlist.ports if port not in SUPPLIES]
        unknown = [port for port in signals if port not in spec.pins]
        missing = [pin for pin in spec.pins if pin not in signals]
        if unknown:
            raise CharacteriseError(f"{netlist.path}: unknown pin {', '.join(unknown)} of {name}")
        if missing:
            raise CharacteriseError(f"{netlist.path}: {name} has no port {', '.join(missing)}")
        if any(supply not in netlist.ports for supply in SUPPLIES):
            raise CharacteriseError(f"{netlist.path}: {name} lacks a supply port ({', '.join(SUPPLIES)})")
        report(f"{name}: {len(logic.states)} legal states, {len(logic.arcs)} arcs")
        prepared[name] = Prepared(spec, logic, netlist)
    return prepared


def check_load_limits(prepared, settings):
    """Hold each output's own max_capacitance inside its kind's load axis and under its kind's limit."""
    for name, item in prepared.items():
        for pin, value in item.spec.max_capacitance.items():
            kind = item.spec.pins[pin]
            least, most = settings.loads[kind][0], settings.max_capacitance[kind]
            if not least < value <= most:
                raise CharacteriseError(f"{item.spec.path}: max_capacitance of {pin} is {value:g} pF, outside the "
                                        f"{kind} range above {least:g} pF and up to {most:g} pF")


def output_kind(item, output):
    return item.spec.pins[output]


def loads_at(item, column, settings):
    """Each output's load at one column of its own kind's load axis."""
    return {output: settings.loads[output_kind(item, output)][column] for output in item.logic.outputs}


def reference_loads(item, settings):
    return {output: settings.reference_load for output in item.logic.outputs}


def events(logic):
    """Every input change that moves an output, keyed by the driven rail and the state before it."""
    found = {}
    for arc in logic.arcs:
        for edge in EDGES:
            for case in arc.cases[edge]:
                found.setdefault(case.event, {})[case.output] = case.output_edge
    return found


def event_label(name, logic, event, point):
    pin, state = event
    index = logic.states.index(dict(state))
    return f"{name}_{pin}_{index}_s{point[0]}_l{point[1]}"


def event_copy(name, item, event, moved, point, slew, settings):
    pin, state = event
    logic = item.logic
    return decks.Copy(
        event_label(name, logic, event, point), name, dict(state), loads_at(item, point[1], settings), pin,
        EDGES[dict(state)[pin]], slew, moved, logic.rails(pin))


def screen_copies(name, item, settings):
    """Each input change at the table's four corners and centre, and the leakage and capacitance copies."""
    logic, copies = item.logic, []
    kinds = {output_kind(item, output) for output in logic.outputs}
    points = {(i, j): slew for kind in sorted(kinds) for i, j, slew, _ in settings.screen_points(kind)}
    for event, moved in events(logic).items():
        for point, slew in points.items():
            copies.append(event_copy(name, item, event, moved, point, slew, settings))

    # Hold each legal state for its leakage
    for index, state in enumerate(logic.states):
        copies.append(decks.Copy(f"{name}_leak_{index}", name, dict(state), reference_loads(item, settings)))

    # Switch each free pin from every legal state for its charge
    for pin in logic.free:
        rails = list(logic.rails(pin))
        for index, state in enumerate(logic.states):
            after = dict(state)
            for rail in rails:
                after[rail] = 1 - after[rail]
            if after not in logic.states:
                continue
            copies.append(decks.Copy(
                f"{name}_cap_{pin}_{index}", name, dict(state), reference_loads(item, settings),
                pin, EDGES[state[pin]], settings.reference_slew, charges=rails))
    return copies


def table_copies(name, item, chosen, settings):
    """Twenty-five copies of each input change that a tabled side state needs, one per slew and load."""
    copies, moved = [], events(item.logic)
    for event in chosen:
        for i, slew in enumerate(settings.slews):
            for j in range(len(settings.slews)):
                copies.append(event_copy(name, item, event, moved[event], (i, j), slew, settings))
    return copies


def within(delay, slowest, share):
    """Whether a delay comes within a share of the slowest."""
    return slowest - delay <= share * slowest


def tabled_sides(arc, delays, share):
    """The side states of an arc whose delay comes within share of the slowest at some screened point.

    delays maps each case to its delays at the screened points, in one order.
    """
    chosen = []
    for edge in EDGES:
        cases = arc.cases[edge]
        if not cases:
            continue
        counts = {len(delays[case]) for case in cases}
        if len(counts) != 1 or not counts.pop():
            raise CharacteriseError(f"{arc.pin} to {arc.output}: the {edge} cases were not screened at the same "
                                    f"points")
        for point in range(len(delays[cases[0]])):
            slowest = max(delays[case][point] for case in cases)
            for case in cases:
                if within(delays[case][point], slowest, share) and case.when not in chosen:
                    chosen.append(case.when)
    return [when for when in arc.sides if when in chosen]


def slowest_side(sides, point, edge, delays):
    """The side state with the greatest delay at one table point; the first of equals stays."""
    best = None
    for when in sides:
        value = delays.get((when, edge))
        if value is None:
            continue
        if best is None or value[point] > best[1]:
            best = (when, value[point])
    if best is None:
        raise CharacteriseError(f"no side state has a {edge} delay")
    return best[0]


def one_line(failures):
    """The first of the failures that run_decks lists a line each, with a count of the others."""
    lines = failures.splitlines() or [""]
    more = len(lines) - 1
    return lines[0] + (f" (and {more} more run{'s' if more > 1 else ''} failed)" if more else "")


def portions(copies, size):
    """The copies in runs of at most size, in order, so that the split does not depend on the machine."""
    return [copies[start:start + size] for start in range(0, len(copies), size)]


def groups(names):
    """One group per cell, so that a deck and its results do not depend on the machine's core count.

    Copies in one transient share its time steps, so regrouping cells would move every figure slightly.
    """
    return [[name] for name in names]


def internal_energy(values, item, rising, corner, settings):
    """Energy from the supply beyond its static draw and the CV2 of each rising output's load, in pJ.

    A pass output's load is charged largely by the driver of its pass input, so this figure
    may be negative, and the more so the heavier the load.
    """
    stop = settings.stop * decks.NS
    supply = -corner.vdd * values[item.measure("supply_charge")]
    static = -corner.vdd * values[item.measure("static_charge")] * stop
    loads = sum(item.loads[output] * decks.PF for output in rising) * corner.vdd ** 2
    return (supply - static - loads) / decks.PF


def rising_outputs(item):
    """The outputs that a copy's edge takes from 0 to 1."""
    return [output for output, edge in item.outputs.items() if edge == "rise"]


def energy_share(values, item, corner, settings):
    """Each moved output's share of the internal energy of a copy's edge, so that a power tool adding the
    outputs counts the cell once."""
    return internal_energy(values, item, rising_outputs(item), corner, settings) / len(item.outputs)


def leakage_power(values, item, corner):
    """Power that every source delivers in a held state, in pW."""
    power = -corner.vdd * values[item.measure("static_charge")]
    for pin, value in item.state.items():
        power -= value * corner.vdd * values[item.measure(pin + "_static_charge")]
    return power / 1e-12


def characterise(names, corners, root, settings, jobs, run_dir, kit, cells_folder=None, extracted=None,
                 report=print, extract_first=True):
    """Every cell at every corner, as results ready for Liberty."""
    root = Path(root)
    cells_folder = cells_folder or root / "cells"
    if extract_first:
        simulated = [name for name in names if not spacer(name, cells_folder)]
        extracted = extract(root, simulated, run_dir, jobs, report) if simulated else None
    prepared = prepare(names, root, cells_folder, extracted or root / EXTRACTED, report)
    check_load_limits(prepared, settings)
    active = [name for name in names if not prepared[name].spec.spacer]
    cell_groups = groups(active)
    partners = {name: prepared[name].logic.partners for name in active}
    netlists = {name: prepared[name].netlist for name in active}

    # Build and run the decks of each corner and group for a phase, and gather each group's values again
    def run_phase(phase, title, make_copies):
        runs, built, gathered = {}, [], {}
        for corner in corners:
            for group in cell_groups:
                copies = [item for name in group for item in make_copies(name, corner)]
                if not copies:
                    continue
                key = f"{phase}_{corner.name}_{'_'.join(group)}"
                gathered[key] = (corner, copies, {})
                for part, chunk in enumerate(portions(copies, settings.copies)):
                    deck = decks.build(f"{key}_{part}", f"{title} of {', '.join(group)} at {corner.name}, part "
                                       f"{part + 1}", corner, chunk, netlists, partners, settings, SUPPLIES)
                    built.append(deck)
                    runs[deck.name] = key
        try:
            values = run_decks(built, run_dir, kit, jobs, report=report) if built else {}
        except SpiceError as error:
            raise CharacteriseError(f"{title} failed: {one_line(str(error))}") from None
        for name, key in runs.items():
            gathered[key][2].update(values[name])
        return gathered

    # Screen every side state, with leakage and pin charge
    screen = run_phase("screen", "screening", lambda name, corner: screen_copies(name, prepared[name], settings))

    # Choose the side states to table, then table their input changes in one run per corner and group
    results = {corner.name: {} for corner in corners}
    chosen = {}
    for corner, copies, values in screen.values():
        for name in dict.fromkeys(item.cell for item in copies):
            item = prepared[name]
            sides, alike = choose_sides(name, item, values, settings)
            needed = {}
            for (pin, output), whens in sides.items():
                arc = next(arc for arc in item.logic.arcs if (arc.pin, arc.output) == (pin, output))
                for when in whens:
                    for case in arc.sides[alike[(pin, output)][when]].cases.values():
                        needed[case.event] = None
            chosen[(corner.name, name)] = (sides, alike, list(needed))
            report(f"{name} at {corner.name}: {len(needed)} input changes tabled for "
                   f"{sum(len(whens) for whens in sides.values())} side states")
            results[corner.name][name] = static_results(name, item, copies, values, corner, settings)
    tables = run_phase("tables", "tables", lambda name, corner: table_copies(
        name, prepared[name], chosen[(corner.name, name)][2], settings))

    # Fill each arc's side states and its default arc
    for corner, copies, values in tables.values():
        for name in dict.fromkeys(item.cell for item in copies):
            sides, alike, _ = chosen[(corner.name, name)]
            fill_timings(name, prepared[name], results[corner.name][name], sides, alike, copies, values, corner,
                         settings)

    # Add the spacers, which have no devices to simulate
    for corner in corners:
        for name in names:
            if prepared[name].spec.spacer:
                results[corner.name][name] = CellResult(name, area(prepared[name].spec), True)
        results[corner.name] = {name: results[corner.name][name] for name in names}
    for corner in corners:
        for result in results[corner.name].values():
            for output in result.outputs:
                for timing in output.timings:
                    check_tables(result.name, corner.name, output.pin, timing)
    return results


def choose_sides(name, item, values, settings):
    """The tabled side states of each driven rail and output, from the screening copies' delays, and the state
    whose tables each of them takes.

    A complement rail's arc is the same event as its true rail's, so it takes the true rail's choice, and
    its when strings are the same.
    """
    logic = item.logic
    kinds = {output_kind(item, output) for output in logic.outputs}
    points = list(dict.fromkeys((i, j) for kind in sorted(kinds) for i, j, _, _ in settings.screen_points(kind)))
    chosen, alike = {}, {}
    for arc in logic.arcs:
        driven = logic.rails(arc.pin)[0]
        if arc.pin != driven:
            continue
        delays = {}
        for edge in EDGES:
            for case in arc.cases[edge]:
                delays[case] = [values[decks.delay_name(event_label(name, logic, case.event, point), arc.pin,
                                                        arc.output)] for point in points]
        chosen[(arc.pin, arc.output)] = tabled_sides(arc, delays, settings.within)
        alike[(arc.pin, arc.output)] = shared_tables(arc, delays, chosen[(arc.pin, arc.output)], settings.same)
    for arc in logic.arcs:
        driven = logic.rails(arc.pin)[0]
        if arc.pin != driven:
            chosen[(arc.pin, arc.output)] = chosen[(driven, arc.output)]
            alike[(arc.pin, arc.output)] = alike[(driven, arc.output)]
    return chosen, alike


def shared_tables(arc, delays, whens, share):
    """The side state whose tables each tabled state takes: the slowest state whose screened delays, edge by edge
    and point by point, lie within share of its own, or itself.

    Such states differ only in inputs that the arc's path does not see, so one set of tables serves them all.
    """
    def profile(when):
        return {edge: delays[case] for edge, case in arc.sides[when].cases.items()}

    def close(first, second):
        return set(first) == set(second) and all(
            abs(a - b) <= share * max(a, b) for edge in first for a, b in zip(first[edge], second[edge]))

    # Rank the states from the slowest, the first of equals first, so that each group's first member is its slowest
    ranked = sorted(whens, key=lambda when: -sum(sum(values) for values in profile(when).values()))
    leaders, found = [], {}
    for when in ranked:
        mine = profile(when)
        leader = next((other for other in leaders if close(mine, profile(other))), None)
        if leader is None:
            leaders.append(when)
            leader = when
        found[when] = leader
    return found


def fill_timings(name, item, result, sides, alike, copies, values, corner, settings):
    """Each tabled side state's tables, taken from the state it shares them with, and the default arc that holds
    the slowest of them point by point."""
    logic = item.logic
    by_label = {copy.label: copy for copy in copies}
    size = len(settings.slews)
    for output in result.outputs:
        for timing in output.timings:
            arc = next(arc for arc in logic.arcs if (arc.pin, arc.output) == (timing.pin, output.pin))
            delays, slews, energies = {}, {}, {}
            for when in sides[(timing.pin, output.pin)]:
                side = arc.sides[when]
                state = State(when, side.sdf_cond, side.sense)
                for edge, case in arc.sides[alike[(timing.pin, output.pin)][when]].cases.items():
                    grid = [[by_label[event_label(name, logic, case.event, (i, j))] for j in range(size)]
                            for i in range(size)]
                    delay = [[values[copy.delay(timing.pin, output.pin)] / decks.NS for copy in row] for row in grid]
                    slew = [[values[copy.slew_of(output.pin)] / decks.NS for copy in row] for row in grid]
                    energy = [[energy_share(values, copy, corner, settings) for copy in row] for row in grid]
                    state.tables.update({f"cell_{edge}": delay, f"{edge}_transition": slew, f"{edge}_power": energy})
                    delays[(when, edge)] = [value for row in delay for value in row]
                    slews[(when, edge)], energies[(when, edge)] = slew, energy
                if when:
                    timing.states.append(state)

            # Take the slowest side state at each point, with its slew, and the mean of their energies
            whens = sides[(timing.pin, output.pin)]
            for edge in EDGES:
                present = [when for when in whens if (when, edge) in delays]
                if not present:
                    continue
                delay = [[None] * size for _ in range(size)]
                slew = [[None] * size for _ in range(size)]
                energy = [[None] * size for _ in range(size)]
                for i in range(size):
                    for j in range(size):
                        slowest = slowest_side(present, i * size + j, edge, delays)
                        delay[i][j] = delays[(slowest, edge)][i * size + j]
                        slew[i][j] = slews[(slowest, edge)][i][j]
                        energy[i][j] = sum(energies[(when, edge)][i][j] for when in present) / len(present)
                timing.tables.update({f"cell_{edge}": delay, f"{edge}_transition": slew, f"{edge}_power": energy})


def area(spec):
    return round(spec.sites * frame.site_width() * frame.height() / 1e6, 6)


def static_results(name, item, copies, values, corner, settings):
    """Area, leakage, pin capacitance and arc outline of one cell at one corner."""
    logic = item.logic
    result = CellResult(name, area(item.spec), False, kinds=dict(item.spec.pins))
    for copy in copies:
        if copy.cell != name:
            continue
        if copy.label.startswith(f"{name}_leak_"):
            power = leakage_power(values, copy, corner)
            if power <= 0:
                raise CharacteriseError(f"{name} at {corner.name}: leakage in state {condition(copy.state)} "
                                        f"is {power:g} pW, not positive")
            result.leakage.append((condition(copy.state), power))

    # Average each rail's charge over swing across its legal side states and both edges
    charges = {pin: [] for pin in logic.inputs}
    for copy in copies:
        if copy.cell != name or not copy.label.startswith(f"{name}_cap_"):
            continue
        for rail in copy.charges:
            swing = corner.vdd if copy.state[rail] == 0 else -corner.vdd
            charges[rail].append(-values[copy.measure(rail + "_charge")] / swing / decks.PF)
    for pin in logic.inputs:
        if not charges[pin]:
            raise CharacteriseError(f"{name} at {corner.name}: input {pin} was never switched")
        value = sum(charges[pin]) / len(charges[pin])
        if value <= 0:
            raise CharacteriseError(f"{name} at {corner.name}: input {pin} has a capacitance of {value:g} pF")
        result.capacitance[pin] = value

    for output in logic.outputs:
        entry = Output(output, item.spec.functions[output], item.spec.pins[output],
                       max_capacitance=item.spec.max_capacitance.get(output))
        for arc in logic.arcs:
            if arc.output == output:
                entry.timings.append(Timing(arc.pin, arc.sense, arc.sides))
        result.outputs.append(entry)
    return result


def check_tables(name, corner, output, timing):
    """Hold the default arc and every side state to full tables of each edge that the arc makes."""
    edges = [edge for edge in EDGES if any(edge in side.cases for side in timing.sides.values())]
    keys = [form.format(edge) for edge in edges for form in ("cell_{}", "{}_transition", "{}_power")]
    for label, tables in [("default arc", timing.tables)] + [(state.when, state.tables) for state in timing.states]:
        for key in keys:
            table = tables.get(key)
            if table is None or any(value is None for row in table for value in row):
                raise CharacteriseError(f"{name} at {corner}: the {key} table of {timing.pin} to {output} "
                                        f"({label}) is incomplete")
