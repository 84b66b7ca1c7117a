#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError  # noqa: E402
from measure.logic import logic_failures, rtl_outputs, unknown_outputs  # noqa: E402

RTL = ROOT / "rtl/wake_seq.sv"
MODEL = ROOT / "model/scila_lna_model.sv"
PARAMS = ROOT / "model/scila_lna_tt.params"
LOGIC_BENCH = ROOT / "benches/logic_tb.sv"
RESET_BENCH = ROOT / "benches/reset_tb.sv"


class BenchError(Exception):
    pass


def kit_verilog():
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return cells / "sg13g2_udp.v", cells / "sg13g2_stdcell.v"


def cut(lines, start, end):
    """Lines from the first match of start through the next match of end."""
    for first, line in enumerate(lines):
        if re.match(start, line):
            for last in range(first, len(lines)):
                if re.match(end, lines[last]):
                    return lines[first:last + 1]
    return []


def clock_gate(folder):
    """Write the kit's sg13g2_lgcp_1 and its latch primitive alone, as mk/seq.mk does for d_cosim.

    Icarus rejects other cells of the kit's library, so the two pieces are cut out of it.
    """
    udp, cells = kit_verilog()
    for path in (udp, cells):
        if not path.is_file():
            raise BenchError(f"{path}: kit Verilog not found")
    latch = cut(udp.read_text().splitlines(), r"^`ifdef _udp_def_ihp_latch_$", r"^`endif")
    gate = cut(cells.read_text().splitlines(), r"^module sg13g2_lgcp_1 ", r"^endmodule")
    if not latch or not gate:
        raise BenchError("sg13g2_lgcp_1 or its latch primitive is missing from the kit's Verilog")
    path = folder / "sg13g2_lgcp_1.v"
    path.write_text("\n".join(["`timescale 1ns/10ps", *latch, *gate]) + "\n")
    return path


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{text[-2000:]}")
    if re.search(r"^(FATAL|ERROR)\b", text, re.M):
        raise BenchError(f"{command[0]} reported an error:\n{text[-2000:]}")
    return result.stdout


def simulate(folder, top, sources, plusargs=()):
    for path in sources:
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)], folder / f"{top}_compile.log")
    return run(["vvp", "-n", str(image), *plusargs], folder / f"{top}.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        gate = clock_gate(folder)

        if not PARAMS.is_file():
            raise BenchError(f"{PARAMS}: no such file")
        logic = simulate(folder, "logic_tb", [LOGIC_BENCH, RTL, MODEL, gate], [f"+scila_params={PARAMS}"])
        checks, failures = logic_failures(logic)

        reset = simulate(folder, "reset_tb", [RESET_BENCH, RTL, gate])
        unknown = unknown_outputs(reset, rtl_outputs(RTL.read_text()))
    except (BenchError, MeasureError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in logic.splitlines():
        if line.startswith("FAIL at "):
            print(f"# {line}")
    print(f"# {checks} checks in the logic testbench")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
