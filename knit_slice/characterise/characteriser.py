"""Cell characteriser"""

import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..layout import cell as cell_description
from ..layout import frame
from ..layout.cell import CellError
from ..layout.kit import read_toml
from ..spice.errors import SpiceError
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
class Timing:
    pin: str
    sense: str
    cases: dict
    screened: dict
    tables: dict = field(default_factory=dict)


@dataclass
class Output:
    pin: str
    function: str
    kind: str
    timings: list = field(default_factory=list)


@dataclass
class CellResult:
    name: str
    area: float
    spacer: bool
    leakage: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    outputs: list = field(default_factory=list)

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


def extract(root, report):
    """Write build/extracted/CELL.spice with signoff, the netlist that signoff simulates."""
    program = shutil.which("signoff")
    if not program:
        raise CharacteriseError("signoff is not on PATH, so the cells cannot be extracted")
    report(f"extracting with {program} extract {SIGNOFF_CONFIG}")
    process = subprocess.run([program, "extract", str(SIGNOFF_CONFIG)], cwd=root, capture_output=True, text=True)
    if process.returncode != 0:
        last = (process.stderr.strip() or process.stdout.strip() or "no message").splitlines()[-1]
        raise CharacteriseError(f"signoff extract exited with {process.returncode}: {last}")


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


def output_kind(item, output):
    return item.spec.pins[output]


def uniform_loads(item, load):
    return {output: load for output in item.logic.outputs}


def screen_copies(name, item, settings):
    """One copy per side state of every arc at the screening point, and the leakage and capacitance copies."""
    logic, copies = item.logic, []
    for arc in logic.arcs:
        slew, load = settings.screen_point(output_kind(item, arc.output))
        for edge in EDGES:
            for index, case in enumerate(arc.cases[edge]):
                copies.append(decks.Copy(
                    f"{name}_{arc.pin}_{arc.output}_{edge}_{index}", name, case.values,
                    uniform_loads(item, load), arc.pin, case.input_edge, slew, arc.output, edge))

    # Hold each legal state for its leakage
    for index, state in enumerate(logic.states):
        copies.append(decks.Copy(f"{name}_leak_{index}", name, dict(state), uniform_loads(item, settings.reference_load)))

    # Switch each free pin from every legal state for its charge
    free = [pin for pin in logic.inputs if pin not in logic.partners.values()]
    for pin in free:
        rails = [pin] + ([logic.partners[pin]] if pin in logic.partners else [])
        for index, state in enumerate(logic.states):
            after = dict(state)
            for rail in rails:
                after[rail] = 1 - after[rail]
            if after not in logic.states:
                continue
            copies.append(decks.Copy(
                f"{name}_cap_{pin}_{index}", name, dict(state), uniform_loads(item, settings.reference_load),
                pin, EDGES[state[pin]], settings.reference_slew, charges=rails))
    return copies


def table_copies(name, item, chosen, settings):
    """Twenty-five copies for each arc's slowest case, one per slew and load."""
    copies = []
    for (pin, output, edge), case in chosen.items():
        loads = settings.loads[output_kind(item, output)]
        for i, slew in enumerate(settings.slews):
            for j, load in enumerate(loads):
                copies.append(decks.Copy(
                    f"{name}_{pin}_{output}_{edge}_s{i}_l{j}", name, case.values, uniform_loads(item, load),
                    pin, case.input_edge, slew, output, edge))
    return copies


def slowest(screened):
    """The case with the greatest delay; the first of equals stays."""
    best = None
    for case, delay in screened:
        if best is None or delay > best[1]:
            best = (case, delay)
    if best is None:
        raise CharacteriseError("no case was screened")
    return best[0]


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


def rising_outputs(logic, item):
    """The outputs that a copy's edge takes from 0 to 1."""
    after = dict(item.state)
    for rail in [item.pin] + ([logic.partners[item.pin]] if item.pin in logic.partners else []):
        after[rail] = 1 - after[rail]
    return [output for output, function in logic.functions.items() if not function(item.state) and function(after)]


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
    if extract_first:
        extract(root, report)
    prepared = prepare(names, root, cells_folder or root / "cells", extracted or root / EXTRACTED, report)
    active = [name for name in names if not prepared[name].spec.spacer]
    cell_groups = groups(active)
    partners = {name: prepared[name].logic.partners for name in active}
    netlists = {name: prepared[name].netlist for name in active}

    # Build and run one deck per corner and group for a phase
    def run_phase(phase, title, make_copies):
        runs, built = {}, []
        for corner in corners:
            for group in cell_groups:
                copies = [item for name in group for item in make_copies(name, corner)]
                deck = decks.build(f"{phase}_{corner.name}_{'_'.join(group)}", f"{title} of {', '.join(group)} at "
                                   f"{corner.name}", corner, copies, netlists, partners, settings, SUPPLIES)
                built.append(deck)
                runs[deck.name] = (corner, copies)
        try:
            values = run_decks(built, run_dir, kit, jobs, report=report) if built else {}
        except SpiceError as error:
            raise CharacteriseError(f"{title} failed: {error}") from None
        return {name: (corner, copies, values[name]) for name, (corner, copies) in runs.items()}

    # Screen every side state, with leakage and pin charge
    screen = run_phase("screen", "screening", lambda name, corner: screen_copies(name, prepared[name], settings))

    # Pick each arc's slowest case, then table it in one run per corner and group
    results = {corner.name: {} for corner in corners}
    chosen = {}
    for corner, copies, values in screen.values():
        by_name = {item.label: item for item in copies}
        for name in dict.fromkeys(item.cell for item in copies):
            logic = prepared[name].logic
            picks = {}
            for arc in logic.arcs:
                for edge in EDGES:
                    screened = [(case, values[by_name[f"{name}_{arc.pin}_{arc.output}_{edge}_{index}"]
                                        .measure("delay")])
                                for index, case in enumerate(arc.cases[edge])]
                    picks[(arc.pin, arc.output, edge)] = slowest(screened)
            chosen[(corner.name, name)] = picks
            results[corner.name][name] = static_results(name, prepared[name], copies, values, corner, settings)
    tables = run_phase("tables", "tables",
                       lambda name, corner: table_copies(name, prepared[name], chosen[(corner.name, name)], settings))

    # Fill each arc's tables
    for corner, copies, values in tables.values():
        for item in copies:
            result = results[corner.name][item.cell]
            output = next(entry for entry in result.outputs if entry.pin == item.output)
            timing = next(entry for entry in output.timings if entry.pin == item.pin)
            i = settings.slews.index(item.slew)
            j = settings.loads[output.kind].index(item.loads[item.output])
            prefix = "cell_" + item.output_edge
            for key, value in ((prefix, values[item.measure("delay")] / decks.NS),
                               (item.output_edge + "_transition", values[item.measure("slew")] / decks.NS),
                               (item.output_edge + "_power", internal_energy(
                                   values, item, rising_outputs(prepared[item.cell].logic, item), corner, settings))):
                empty = [[None] * len(settings.loads[output.kind]) for _ in settings.slews]
                timing.tables.setdefault(key, empty)[i][j] = value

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


def area(spec):
    return round(spec.sites * frame.site_width() * frame.height() / 1e6, 6)


def static_results(name, item, copies, values, corner, settings):
    """Area, leakage, pin capacitance and arc outline of one cell at one corner."""
    logic = item.logic
    result = CellResult(name, area(item.spec), False)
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
        entry = Output(output, item.spec.functions[output], item.spec.pins[output])
        for arc in logic.arcs:
            if arc.output == output:
                entry.timings.append(Timing(arc.pin, arc.sense, arc.cases, {}))
        result.outputs.append(entry)
    return result


def check_tables(name, corner, output, timing):
    keys = [f"cell_{edge}" for edge in EDGES] + [f"{edge}_transition" for edge in EDGES]
    keys += [f"{edge}_power" for edge in EDGES]
    for key in keys:
        table = timing.tables.get(key)
        if table is None or any(value is None for row in table for value in row):
            raise CharacteriseError(f"{name} at {corner}: the {key} table of {timing.pin} to {output} is incomplete")
