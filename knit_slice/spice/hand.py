"""RC hand check of the measure statements"""

import math
from dataclasses import dataclass

from .deck import charge_measure, deck, delay_measure, ramp
from .errors import SpiceError

NAME = "hand_check"


@dataclass(frozen=True)
class LowPass:
    resistance: float
    capacitance: float
    vdd: float
    ramp_time: float
    edge: float
    stop: float
    step: float
    tolerance: float

    @property
    def tau(self):
        return self.resistance * self.capacitance


def ramp_rc_delay(tau, ramp_time):
    """50% delay of an RC low-pass driven by a 0-100% linear ramp."""
    if ramp_time <= 0:
        return tau * math.log(2)
    crossing = tau * math.log(2 * tau * math.expm1(ramp_time / tau) / ramp_time)
    if crossing < ramp_time:
        raise SpiceError("the RC output crosses 50% before the ramp ends, where this formula does not hold")
    return crossing - ramp_time / 2


def hand_deck(circuit):
    """The low-pass driven by one rising ramp, with a delay and a source charge measure."""
    body = [
        f"vin in 0 {ramp(circuit.vdd, True, (circuit.edge,), circuit.ramp_time)}",
        f"r1 in out {circuit.resistance:g}",
        f"c1 out 0 {circuit.capacitance:g}",
    ]
    measures = [
        delay_measure("hand_delay", "in", "rise", "out", "rise", circuit.vdd),
        charge_measure("hand_charge", "vin", 0.0, circuit.stop),
    ]
    return deck(NAME, "hand check, RC low-pass", None, body, measures, circuit.step, circuit.stop)


def hand_check(values, circuit):
    """Measured delay and charge against the hand calculation, each as (measured, expected)."""
    figures = {
        "delay": (values["hand_delay"], ramp_rc_delay(circuit.tau, circuit.ramp_time)),
        "charge": (-values["hand_charge"], circuit.capacitance * circuit.vdd),
    }
    for label, (measured, expected) in figures.items():
        error = abs(measured - expected) / expected
        if error > circuit.tolerance:
            raise SpiceError(
                f"hand check: RC {label} measured {measured:.4g}, hand calculation {expected:.4g},"
                f" off by {error:.2%}, over the {circuit.tolerance:.0%} allowed"
            )
    return figures
