"""Tests of the driver-shaped input edge"""

import importlib.util
import math
from pathlib import Path

import pytest

from knit_slice.spice.deck import deck
from knit_slice.spice.kit import kit_files
from knit_slice.spice.run import run_decks

ROOT = Path(__file__).resolve().parent.parent


def load_tool():
    spec = importlib.util.spec_from_file_location("driver_edge", ROOT / "tools" / "driver_edge.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


edge = load_tool()


def timed(rise, fall=None):
    """Measurements of an edge whose share s is reached at rise(s) seconds, and at fall(s) on the way down."""
    fall = fall or rise
    values = {edge.measure_name("rise", share): rise(share / 100) for share in edge.FINE}
    values.update({edge.measure_name("fall", share): fall(share / 100) for share in edge.FINE})
    return values


def straight(share):
    return 1e-9 + share * 100e-12


def exponential(share):
    return 1e-9 - 50e-12 * math.log(1 - share)


def rc_time(share):
    """Normalised time of an RC charge, in its own 20% to 80% time from its 50% crossing."""
    return (-math.log(1 - share) - math.log(2)) / math.log(4)


# Shape

def test_a_straight_edge_runs_from_minus_to_plus_five_sixths():
    print("normalising a straight edge of 100 ps from 0% to 100%")
    curve = edge.shape(timed(straight), "rise", "case")
    assert curve[0.2] == pytest.approx(-0.5)
    assert curve[0.5] == pytest.approx(0.0, abs=1e-12)
    assert curve[0.8] == pytest.approx(0.5)
    assert curve[0.01] == pytest.approx(-0.49 / 0.6)


def test_each_edge_is_normalised_by_its_own_width():
    print("normalising a falling edge twice as slow as the rising one")
    values = timed(straight, lambda share: 3e-9 + share * 200e-12)
    rise, fall = edge.shape(values, "rise", "case"), edge.shape(values, "fall", "case")
    assert all(rise[share] == pytest.approx(fall[share], abs=1e-9) for share in rise)


def test_a_missing_measurement_fails():
    print("normalising an edge without its 37% crossing")
    values = timed(straight)
    del values[edge.measure_name("fall", 37)]
    with pytest.raises(edge.EdgeError, match="case: measurement fall_37 is missing"):
        edge.shape(values, "fall", "case")


def test_an_edge_out_of_order_fails():
    print("normalising an edge whose 43% crossing comes with its 42%")
    values = timed(straight)
    values[edge.measure_name("rise", 43)] = values[edge.measure_name("rise", 42)]
    with pytest.raises(edge.EdgeError, match="the rise edge does not pass its shares in order"):
        edge.shape(values, "rise", "case")


def test_the_mean_needs_the_same_shares():
    print("taking the mean of edges timed at different shares")
    first = edge.shape(timed(straight), "rise", "case")
    second = dict(first)
    del second[0.5]
    with pytest.raises(edge.EdgeError, match="different shares"):
        edge.mean_shape(first, second)
    assert edge.mean_shape(first, {share: time + 0.2 for share, time in first.items()})[0.5] == pytest.approx(0.1)


def test_a_share_outside_the_timed_ones_fails():
    print("reading the time of share 0.5% on an edge timed from 1%")
    curve = edge.shape(timed(straight), "rise", "case")
    assert edge.at(curve, 0.455) == pytest.approx((curve[0.45] + curve[0.46]) / 2)
    with pytest.raises(edge.EdgeError, match="share 0.005 lies outside the timed shares 0.01 to 0.99"):
        edge.at(curve, 0.005)


# Points

def test_points_run_from_share_0_to_1_on_the_ends():
    print("the settings' points of an RC edge, ending at 1% and 98%")
    curve = edge.shape(timed(exponential), "rise", "case")
    points = edge.settings_points(curve)
    assert [share for _, share in points] == list(edge.POINTS)
    assert points[0][0] == pytest.approx(rc_time(0.01), abs=1e-3)
    assert points[-1][0] == pytest.approx(rc_time(0.98), abs=1e-3)
    assert dict((share, time) for time, share in points)[0.5] == 0.0
    assert edge.fit_error(curve, points) == pytest.approx(0.02, abs=1e-3)


def test_points_whose_times_meet_fail_and_apart_pass():
    print("points of an edge whose 40% and 50% times round to the same ms of its width, and to one apart")
    curve = edge.shape(timed(straight), "rise", "case")
    meeting = {**curve, 0.4: -0.0004}
    with pytest.raises(edge.EdgeError, match="do not rise"):
        edge.settings_points(meeting)
    apart = {**curve, 0.4: -0.0011}
    assert edge.settings_points(apart)[5][0] == -0.001


def test_departure_takes_the_greatest_from_5_to_95_percent_in_either_order():
    print("departures of two curves from a reference, given in both orders")
    reference = edge.shape(timed(straight), "rise", "case")
    near = {**reference, 0.3: reference[0.3] + 0.02}
    far = {**reference, 0.7: reference[0.7] - 0.05, 0.99: reference[0.99] + 1.0, 0.02: reference[0.02] - 1.0}
    assert edge.departure(near, reference) == pytest.approx(0.02)
    assert edge.departure(far, reference) == pytest.approx(0.05)
    assert edge.departure(reference, far) == pytest.approx(0.05)
    assert edge.departure({**reference, 0.05: reference[0.05] + 0.03}, reference) == pytest.approx(0.03)


def test_points_print_as_the_settings_take_them():
    print("writing two points in the settings' form")
    assert edge.toml_points([(-0.897, 0.0), (3.2, 1.0)]) == "points = [[-0.897, 0], [3.2, 1]]"


# Netlist and deck

def test_a_missing_driver_netlist_fails(tmp_path):
    print("reading a driver netlist that was not written")
    with pytest.raises(edge.EdgeError, match="the extracted netlist of sg13g2_inv_1 cannot be read"):
        edge.driver_netlist(tmp_path / "sg13g2_inv_1.spice")


def test_a_driver_with_other_ports_fails(tmp_path):
    print("reading a driver netlist with a port B")
    path = tmp_path / "sg13g2_inv_1.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A B VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends sg13g2_inv_1\n")
    with pytest.raises(edge.EdgeError, match="has ports Y A B VDD VSS, not A, VDD, VSS, Y"):
        edge.driver_netlist(path)


def test_every_inverter_of_the_chain_is_loaded_by_the_fanout(tmp_path):
    print("the deck of a fanout-2 chain loaded to a depth of 1")
    path = tmp_path / "sg13g2_inv_1.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends sg13g2_inv_1\n")
    netlist = edge.driver_netlist(path)
    text = edge.edge_deck(edge.Case(0.1, 2, 1), netlist).text
    inputs = [line.split()[2] for line in text.splitlines() if line.startswith("x_")]
    chain = [f"n{stage}" for stage in range(1, edge.SHAPING_STAGES + 3)]
    sides = [f"side{stage}_1" for stage in range(1, edge.SHAPING_STAGES + 2)]
    assert all(inputs.count(node) == 2 for node in chain + sides)
    assert len(inputs) == len(chain) + len(sides) + 2 * len(sides) + 2
    driver = f"n{edge.SHAPING_STAGES + 1}"
    assert f"when v({driver})=0.012 rise=1" in text
    assert "v_ramp n0 0 pwl(0 0 2e-10 0" in text


@pytest.mark.ngspice
def test_an_rc_edge_matches_its_hand_calculation(tmp_path):
    print("timing a 50 ps RC charge and discharge with the tool's measurements")
    vdd, step = 1.2, 1e-12
    source = (f"pwl(0 0 {edge.FIRST * 1e-9:g} 0 {edge.FIRST * 1e-9 + step:g} {vdd} "
              f"{edge.SECOND * 1e-9:g} {vdd} {edge.SECOND * 1e-9 + step:g} 0)")
    body = [f"v_step step 0 {source}", "r_charge step node 1k", "c_charge node 0 50f"]
    item = deck("rc", "RC edge", None, body, edge.edge_measures("node", vdd), 0.5e-12, edge.STOP * 1e-9)
    values = run_decks([item], tmp_path, kit_files(), 1)["rc"]
    for form in ("rise", "fall"):
        curve = edge.shape(values, form, "rc")
        for share in (0.01, 0.1, 0.3, 0.7, 0.9, 0.99):
            assert curve[share] == pytest.approx(rc_time(share), abs=0.01), (form, share)
