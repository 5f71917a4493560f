"""Characterisation decks"""

from dataclasses import dataclass, field

from ..spice import deck as spice_deck
from ..spice.errors import SpiceError
from ..spice.subcircuit import read_subcircuit

NS = 1e-9
PF = 1e-12


def measure_name(label, kind):
    return f"{label}_{kind}".lower()


def delay_name(label, rail, output):
    return measure_name(label, f"{rail}_{output}_delay")


@dataclass
class Copy:
    """One instance of a cell in a deck, with its own supply, drivers and loads.

    A switching copy drives one rail, and its partner rail with it, and times each output that the edge
    moves from every rail in rails.
    """
    label: str
    cell: str
    state: dict
    loads: dict
    pin: str = None
    edge: str = None
    slew: float = None
    outputs: dict = field(default_factory=dict)
    rails: tuple = ()
    charges: list = field(default_factory=list)

    def measure(self, kind):
        return measure_name(self.label, kind)

    def delay(self, rail, output):
        return delay_name(self.label, rail, output)

    def slew_of(self, output):
        return self.measure(f"{output}_slew")


def read_netlist(path, name):
    """An extracted netlist's subcircuit and its ports, in order."""
    return read_subcircuit(path, name)


def node(index, pin):
    return f"n{index}_{pin}".lower()


def source(index, pin):
    return f"v{index}_{pin}".lower()


def supply(index):
    return f"vdd{index}"


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


def edge_source(vdd, rising, settings, slew):
    """A PWL source that holds its start level until the edge and then follows the settings' waveform."""
    start = settings.start * NS
    points = [(0.0, 0.0)] + [(start + time * NS, share) for time, share in settings.edge(slew)]
    if not rising:
        points = [(time, 1 - share) for time, share in points]
    return "pwl(" + " ".join(f"{time:.6g} {share * vdd:.6g}" for time, share in points) + ")"


def copy_lines(index, item, netlist, partners, vdd, settings, supplies):
    """The instance, supply, drivers and loads of one copy."""
    lines = [f"* {item.label}", f"{supply(index)} s{index} 0 {vdd:g}"]
    nets = []
    for port in netlist.ports:
        if port == supplies[0]:
            nets.append(f"s{index}")
        elif port == supplies[1]:
            nets.append("0")
        elif port in item.state or port in item.loads:
            nets.append(node(index, port))
        else:
            raise SpiceError(f"{netlist.path}: port {port} of {netlist.name} is neither a pin nor a supply")
    lines.append(f"x{index} {' '.join(nets)} {netlist.name}")

    # Drive the ramped pin and its partner rail together, and hold every other input
    ramped = {}
    if item.pin:
        ramped[item.pin] = item.state[item.pin] == 0
        if item.pin in partners:
            ramped[partners[item.pin]] = not ramped[item.pin]
    for pin, value in item.state.items():
        wave = edge_source(vdd, ramped[pin], settings, item.slew) if pin in ramped else f"dc {value * vdd:g}"
        lines.append(f"{source(index, pin)} {node(index, pin)} 0 {wave}")
    for pin, load in item.loads.items():
        lines.append(f"c{index}_{pin.lower()} {node(index, pin)} 0 {load * PF:g}")
    return lines


def copy_measures(index, item, vdd, settings):
    stop = settings.stop * NS
    start = settings.start * NS
    measures = []

    # Time each output that the edge moves, from each rail of the driven pair
    for output, output_edge in item.outputs.items():
        for rail in item.rails:
            rail_edge = item.edge if item.state[rail] == item.state[item.pin] else other_edge(item.edge)
            measures.append(spice_deck.delay_measure(
                item.delay(rail, output), node(index, rail), rail_edge, node(index, output), output_edge, vdd))
        measures.append(spice_deck.slew_measure(item.slew_of(output), node(index, output), output_edge, vdd))

    # Take the supply's charge over the run and its static current before the edge
    measures.append(spice_deck.charge_measure(item.measure("supply_charge"), supply(index), 0.0, stop))
    window = (0.0, start / 2) if item.pin else (0.0, stop)
    measures.append(spice_deck.average_current_measure(item.measure("static_charge"), supply(index), *window))
    if not item.pin:
        for pin in item.state:
            measures.append(spice_deck.average_current_measure(item.measure(pin + "_static_charge"),
                                                               source(index, pin), *window))

    # Take each listed input's charge over the edge
    for pin in item.charges:
        measures.append(spice_deck.charge_measure(item.measure(pin + "_charge"), source(index, pin), start, stop))
    return measures


def build(name, title, corner, copies, netlists, partners, settings, supplies):
    """One transient deck holding every copy, with the extracted netlists included."""
    if not copies:
        raise SpiceError(f"deck {name}: no copies to simulate")
    labels = [item.label.lower() for item in copies]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise SpiceError(f"deck {name}: copy {', '.join(repeated)} appears twice")

    # Keep ngspice's default reltol, since the 5 ps step already bounds the error: on 48 copies of ks_ppg_1,
    # 1e-4 took a third longer and moved no delay by more than 4e-6 of itself and no slew by more than 2e-4.
    body = [".option method=gear reltol=1e-3", ""]
    measures = []
    for index, item in enumerate(copies):
        netlist = netlists[item.cell]
        body += copy_lines(index, item, netlist, partners[item.cell], corner.vdd, settings, supplies)
        measures += copy_measures(index, item, corner.vdd, settings)
    includes = sorted({str(netlists[item.cell].path) for item in copies})
    return spice_deck.deck(name, title, corner, body, measures, settings.max_step * NS, settings.stop * NS, includes)
