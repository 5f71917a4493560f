"""Liberty functions against the Verilog model"""

import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import processes
from ..layout import cell as cell_description
from ..views.build import BuildError
from .arcs import ArcError, cell_logic
from .characteriser import CharacteriseError, legal_expressions

GUARD_SECONDS = 60


class FunctionError(Exception):
    pass


def testbench(name, inputs, outputs, states):
    """A testbench that applies each state and prints the outputs one line a state."""
    lines = ["`timescale 1ns / 1ps", "module function_check;"]
    lines += [f"  reg {', '.join(inputs)};", f"  wire {', '.join(outputs)};"]
    lines += [f"  {name} under_test ({', '.join(f'.{pin}({pin})' for pin in [*inputs, *outputs])});", "  initial begin"]
    for index, state in enumerate(states):
        lines.append("    " + " ".join(f"{pin} = 1'b{state[pin]};" for pin in inputs))
        lines.append(f'    #1 $display("state {index}{" %b" * len(outputs)}", {", ".join(outputs)});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(name, model_path, bench):
    """Run the testbench in Icarus in a folder of its own and return what it printed."""
    tools = {tool: shutil.which(tool) for tool in ("iverilog", "vvp")}
    missing = [tool for tool, path in tools.items() if not path]
    if missing:
        raise FunctionError(f"{' and '.join(missing)} not on PATH, so the functions of {name} cannot be checked "
                            f"against its Verilog model")
    with tempfile.TemporaryDirectory(prefix="knit-slice-function-") as folder:
        (Path(folder) / "bench.v").write_text(bench)
        steps = [
            [tools["iverilog"], "-g2005", "-o", "bench.vvp", "bench.v", str(Path(model_path).resolve())],
            [tools["vvp"], "-n", "bench.vvp"],
        ]
        for command in steps:
            try:
                process = processes.run(command, cwd=folder, timeout=GUARD_SECONDS)
            except subprocess.TimeoutExpired:
                raise FunctionError(f"{model_path}: {Path(command[0]).name} did not finish within "
                                    f"{GUARD_SECONDS} s") from None
            if process.returncode != 0:
                last = (process.stderr.strip() or process.stdout.strip() or "no message").splitlines()[-1]
                raise FunctionError(f"{model_path}: {Path(command[0]).name} exited with {process.returncode} "
                                    f"({last})")
    return process.stdout


def read_outputs(text, outputs, count, source):
    """Each state's printed output values, refusing a missing, repeated or garbled line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "state":
            continue
        if len(words) != 2 + len(outputs) or not words[1].isdigit():
            raise FunctionError(f"{source}: unreadable testbench line {line!r}")
        index = int(words[1])
        if index in found or index >= count:
            raise FunctionError(f"{source}: testbench line {line!r} is repeated or out of range")
        found[index] = dict(zip(outputs, words[2:]))
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise FunctionError(f"{source}: the testbench printed no outputs for state {missing[0]}")
    return [found[index] for index in range(count)]


def check(name, spec, model_path, legal=None):
    """Refuse a cell.toml function that differs from the Verilog model in any legal input state."""
    if spec.spacer or not spec.functions:
        return 0
    try:
        logic = cell_logic(spec, legal)
    except ArcError as error:
        raise FunctionError(str(error)) from None
    bench = testbench(name, logic.inputs, logic.outputs, logic.states)
    printed = read_outputs(simulate(name, model_path, bench), logic.outputs, len(logic.states), model_path)

    # Compare every output in every legal state
    for state, values in zip(logic.states, printed):
        for output in logic.outputs:
            wanted = str(int(logic.functions[output](state)))
            if values[output] != wanted:
                shown = " ".join(f"{pin}={value}" for pin, value in state.items())
                raise FunctionError(f"{spec.path}: the function of {output} gives {wanted} at {shown}, "
                                    f"but {model_path} gives {values[output]}")
    return len(logic.states)


def checker(root):
    """A check for the cell build, which reads the legal expressions once and fails with BuildError."""
    try:
        legal = legal_expressions(root)
    except CharacteriseError as error:
        raise BuildError(str(error)) from None

    def check_cell(name, cells):
        try:
            spec = cell_description.read(Path(cells) / name / "cell.toml", name)
            return check(name, spec, Path(cells) / name / f"{name}.v", legal.get(name))
        except (cell_description.CellError, FunctionError) as error:
            raise BuildError(str(error)) from None

    return check_cell
