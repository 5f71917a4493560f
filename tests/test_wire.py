"""Tests of the wire parasitics and the chained converter deck"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from knit_slice.spice import wire
from knit_slice.spice.wire import WireError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wire"
TOOL = ROOT / "tools" / "converter_deck.py"

# Metal2 by hand from the kit's Magic extraction rules: 88 mohm per square, 18.180 aF/um2 over the area and
# 34.798 aF/um along each edge. A 0.2 um wide line has 0.088 / 0.2 = 0.44 ohm/um and
# 18.180 * 0.2 + 2 * 34.798 = 73.232 aF/um, so 200 um has 88 ohm and 14.6464 fF.
HAND_OHM_PER_UM = 0.44
HAND_AF_PER_UM = 73.232
HAND_OHM = 88.0
HAND_FF = 14.6464

FAILURES = [
    ("negative_length.toml", "wire.length_um is -200, not above 0"),
    ("text_length.toml", "wire.length_um is '200um', not a number"),
    ("no_length.toml", "[wire] has no length_um"),
    ("fractional_segments.toml", "wire.segments is 2.5, not a whole number"),
    ("zero_width.toml", "wire.width_um is 0, not above 0"),
    ("unknown_layer.toml", "no routing layer 'Metal9'"),
    ("unknown_key.toml", "[wire] has the unknown key spacing_um"),
    ("garbled.toml", "cannot read the bench description"),
    ("no_table.toml", "no [wire] table"),
    ("missing.toml", "cannot read the bench description"),
]


def test_metal2_matches_the_hand_calculation():
    print("reading Metal2 from the kit's extraction rules and comparing 200 um at 0.2 um with the hand figures")
    found = wire.read_wire(CASES / "good.toml")
    assert found.ohm_per_um == pytest.approx(HAND_OHM_PER_UM, rel=1e-9)
    assert found.farad_per_um == pytest.approx(HAND_AF_PER_UM * 1e-18, rel=1e-9)
    assert found.resistance == pytest.approx(HAND_OHM, rel=1e-9)
    assert found.capacitance == pytest.approx(HAND_FF * 1e-15, rel=1e-9)


def test_ladder_adds_up_to_the_whole_wire():
    found = wire.read_wire(CASES / "good.toml")
    text = wire.ladder("case_wire", found)
    print(f"summing the {found.segments} pi sections of the ladder")
    resistors = [float(value) for value in re.findall(r"(?m)^R\d+ \S+ \S+ (\S+)$", text)]
    capacitors = [float(value) for value in re.findall(r"(?m)^C\d+[ab] \S+ 0 (\S+)$", text)]
    assert len(resistors) == found.segments and len(capacitors) == 2 * found.segments
    assert sum(resistors) == pytest.approx(HAND_OHM, rel=1e-5)
    assert sum(capacitors) == pytest.approx(HAND_FF * 1e-15, rel=1e-5)
    assert text.startswith(".subckt case_wire A B\n") and text.endswith(".ends\n")


@pytest.mark.parametrize("case, message", FAILURES, ids=[case for case, _ in FAILURES])
def test_bad_description_fails(case, message):
    print(f"reading the wire of {case}")
    with pytest.raises(WireError, match=re.escape(message)):
        wire.read_wire(CASES / case)


def test_typical_variant_is_taken_over_the_others():
    print("reading Metal2 from rules whose high-resistance variant gives other values before and after")
    layer = wire.read_layer("Metal2", CASES / "extract_other_variant.tech")
    assert (layer.sheet_ohm, layer.area_af_per_um2, layer.perimeter_af_per_um) == (0.088, 18.18, 34.798)


@pytest.mark.parametrize("case, message", [
    ("extract_no_perimeter.tech", "no typical perimeter value for metal2"),
    ("extract_garbled_value.tech", "'8x8' is not a number"),
    ("extract_missing.tech", "cannot read the kit's extraction rules"),
])
def test_bad_extraction_rules_fail(case, message):
    print(f"reading Metal2 from {case}")
    with pytest.raises(WireError, match=re.escape(message)):
        wire.read_layer("Metal2", CASES / case)


def test_committed_deck_is_current():
    print("comparing benches/chained_converter.sp with what tools/converter_deck.py writes")
    result = subprocess.run([sys.executable, str(TOOL), "--check"], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0


def test_committed_deck_carries_the_hand_wire():
    text = (ROOT / "benches" / "chained_converter.sp").read_text()
    print("summing the wire sections of the committed deck")
    body = text.split(".subckt single_rail_wire A B\n", 1)[1].split(".ends", 1)[0]
    assert sum(float(v) for v in re.findall(r"(?m)^R\d+ \S+ \S+ (\S+)$", body)) == pytest.approx(HAND_OHM, rel=1e-5)
    assert sum(float(v) for v in re.findall(r"(?m)^C\d+[ab] \S+ 0 (\S+)$", body)) == pytest.approx(
        HAND_FF * 1e-15, rel=1e-5)
    assert "XWIRE pp far single_rail_wire" in text


@pytest.mark.parametrize("case", ["negative_length.toml", "missing.toml"])
def test_tool_stops_on_a_bad_description(tmp_path, case):
    print(f"writing the deck from {case}")
    result = subprocess.run([sys.executable, str(TOOL), "--description", str(CASES / case), "--output",
                             str(tmp_path / "deck.sp")], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and not (tmp_path / "deck.sp").exists()
    assert result.stderr.startswith("converter_deck: ") and len(result.stderr.strip().splitlines()) == 1


def test_stale_deck_fails_the_check(tmp_path):
    stale = tmp_path / "deck.sp"
    stale.write_text((ROOT / "benches" / "chained_converter.sp").read_text().replace("88 ohm", "44 ohm"))
    print("checking a deck whose wire note was changed")
    result = subprocess.run([sys.executable, str(TOOL), "--check", "--output", str(stale)], capture_output=True,
                            text=True)
    assert result.returncode == 1 and "differs from what tools/converter_deck.py writes" in result.stderr
