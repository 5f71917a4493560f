"""Tests of the slew limits over a pass chain"""

import dataclasses
from pathlib import Path

import pytest

from knit_slice.characterise import datasheet, library, limits, settings as settings_file
from knit_slice.characterise.datasheet import DatasheetError
from knit_slice.characterise.limits import LimitError, Slews
from knit_slice.layout import cell as cell_description

ROOT = Path(__file__).resolve().parent.parent
SLEWS = [0.01, 0.04, 0.12, 0.35, 1.0]
LOADS = [0.001, 0.003, 0.008, 0.02, 0.04]


def kinds():
    found = {}
    for folder in sorted((ROOT / "cells").iterdir()):
        found[folder.name] = dict(cell_description.read(folder / "cell.toml", folder.name).pins)
    return found


def committed(corner):
    return limits.from_library(datasheet.read_library(ROOT / "lib" / f"knit_slice_{corner}.lib", corner), kinds())


def table(related="pass input", output="pass output", gain=1.0, add=0.2, where="case"):
    """A slew table whose output slew is gain times the input slew plus add, at every load."""
    values = [gain * slew + add for slew in SLEWS for _ in LOADS]
    return Slews(related, output, SLEWS, LOADS, values, where)


# Committed libraries

@pytest.mark.parametrize("corner", ["typ_1p20V_27C", "slow_1p08V_m40C", "slow_1p08V_125C"])
def test_committed_limits_close_over_the_pass_depth(corner):
    found, depth = settings_file.read(), library.pass_depth()
    print(f"following {depth} pass stages at max_capacitance through the committed Liberty at {corner}")
    slews = limits.chain(committed(corner), found, depth, corner)
    print(f"slews {', '.join(f'{slew:.3f}' for slew in slews)} ns")
    assert len(slews) == depth + 1 and slews[0] == found.chain_start_slew
    assert all(later > earlier for earlier, later in zip(slews, slews[1:]))
    assert slews[-1] <= found.max_transition["gate input"] <= found.slews[-1]


def test_committed_chain_fails_just_past_the_pass_input_limit():
    found, depth, corner = settings_file.read(), library.pass_depth(), "slow_1p08V_m40C"
    tables = committed(corner)
    first = limits.chain(tables, found, depth, corner)[1]
    print(f"setting the pass input max_transition just under the first stage's {first:.4f} ns at {corner}")
    tight = dataclasses.replace(found, max_transition={**found.max_transition, "pass input": first * 0.999})
    with pytest.raises(LimitError, match=f"^at {corner}, pass stage 1 of {depth} gives "):
        limits.chain(tables, tight, depth, corner)
    exact = dataclasses.replace(found, max_transition={**found.max_transition, "pass input": first})
    limits.chain(tables, exact, depth, corner)


def test_committed_chain_one_stage_deeper_fails():
    found, depth, corner = settings_file.read(), library.pass_depth(), "slow_1p08V_m40C"
    print(f"following {depth + 1} pass stages at {corner}, one more than the pass depth")
    with pytest.raises(LimitError):
        limits.chain(committed(corner), found, depth + 1, corner)


def test_missing_library_fails():
    print("reading the slew tables of a corner with no Liberty file")
    with pytest.raises(DatasheetError, match="the Liberty file of corner nokit_corner is missing$"):
        datasheet.read_library(ROOT / "lib" / "knit_slice_nokit_corner.lib", "nokit_corner")


# Made-up tables

def test_chain_follows_the_slowest_stage_in_either_order():
    found = dataclasses.replace(settings_file.read(), chain_start_slew=0.1,
                                max_transition={"pass input": 0.5, "gate input": 1.0})
    print("following two stages through two pass tables, the second slower, given in both orders")
    fast, slow = table(add=0.1), table(add=0.2)
    for tables in ([fast, slow], [slow, fast]):
        assert limits.chain(tables, found, 2, "case") == pytest.approx([0.1, 0.3, 0.5])


def test_chain_just_past_the_gate_input_limit_fails():
    print("following two stages whose last slew of 0.5 ns meets gate inputs limited to just under it")
    found = dataclasses.replace(settings_file.read(), chain_start_slew=0.1,
                                max_transition={"pass input": 0.5, "gate input": 0.4999})
    with pytest.raises(LimitError, match="^at case, pass stage 2 of 2 gives 0.5 ns .* above the gate input "
                                         "max_transition of 0.4999 ns$"):
        limits.chain([table()], found, 2, "case")


def test_chain_that_leaves_the_table_fails():
    print("following three stages whose third input slew of 1.1 ns lies past the table")
    found = dataclasses.replace(settings_file.read(), chain_start_slew=0.1,
                                max_transition={"pass input": 2.0, "gate input": 2.0})
    with pytest.raises(LimitError, match="^case: a slew of 1.1 ns at 0.015 pF leaves the table"):
        limits.chain([table(gain=1.0, add=0.5)], found, 3, "case")


def test_driven_output_above_the_chain_start_fails():
    found = settings_file.read()
    print("holding a driven output whose slew at its max_capacitance is just above the chain's start")
    driven = Slews("gate input", "driven output", SLEWS, [0.001, 0.006, 0.02, 0.06, 0.15],
                   [found.chain_start_slew * 1.001] * 25, "driven case")
    with pytest.raises(LimitError, match="driven case gives .* at its max_capacitance, above the chain's start"):
        limits.chain([driven, table()], found, 2, "case")
    driven.values = [found.chain_start_slew] * 25
    limits.chain([driven, table(add=0.01, gain=1.0)], found, 2, "case")


def test_gate_input_arcs_do_not_count_as_pass_stages():
    found = settings_file.read()
    print("following the chain past a slow gate-input arc, which is no pass stage")
    assert limits.chain([table(related="gate input", add=0.9), table(add=0.01)], found, 2, "case") == pytest.approx(
        [0.15, 0.16, 0.17])


def test_pass_depth_of_zero_fails():
    print("following a chain of no pass stages")
    with pytest.raises(LimitError, match="^the pass depth is 0, not a whole number of stages$"):
        limits.chain([table()], settings_file.read(), 0, "case")


def test_driven_output_is_held_at_its_own_max_capacitance():
    found = settings_file.read()
    loads = [0.001, 0.006, 0.02, 0.06, 0.15]
    print("holding a driven output limited to 0.02 pF, whose slew passes the chain's start only past that load")
    values = [found.chain_start_slew * (1.001 if load > 0.02 else 1.0) for _ in SLEWS for load in loads]
    driven = Slews("gate input", "driven output", SLEWS, loads, values, "own limit", 0.02)
    limits.chain([driven, table(add=0.01)], found, 2, "case")
    driven.max_capacitance = 0.0201
    with pytest.raises(LimitError, match="own limit gives .* at its max_capacitance, above the chain's start"):
        limits.chain([driven, table(add=0.01)], found, 2, "case")


def test_output_without_its_max_capacitance_fails(tmp_path):
    print("reading slew tables from a Liberty pin that gives no max_capacitance")
    text = (ROOT / "lib" / "knit_slice_typ_1p20V_27C.lib").read_text()
    cut = tmp_path / "knit_slice_typ_1p20V_27C.lib"
    cut.write_text(text.replace("\n      max_capacitance : 0.015;", "", 1))
    with pytest.raises(LimitError, match="has no max_capacitance$"):
        limits.from_library(datasheet.read_library(cut, "typ_1p20V_27C"), kinds())
