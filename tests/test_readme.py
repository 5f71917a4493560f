"""Tests of the README's getting-started steps"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBERS = {"one": 1, "two": 2, "three": 3, "four": 4}


def test_the_opening_gives_as_many_commands_as_it_counts():
    print("counting the commands of the README's getting-started opening")
    text = (ROOT / "README.md").read_text()
    section = text.split("## Getting started", 1)[1].split("\n## ", 1)[0]
    opening = re.search(r"(\w+) commands take you from a clone to the library's verdict", section)
    assert opening, "the getting-started section does not count its commands"
    counted = NUMBERS[opening.group(1)]

    # Count the commands up to the first step that is not part of the opening
    steps = section[opening.end():].split("After you change", 1)[0]
    commands = re.findall(r"(?m)^    (\S.*)$", steps)
    print(f"the opening counts {counted} and gives {commands}")
    assert len(commands) == counted
