"""Summaries of the sequencer's Icarus benches."""
import re

from measure.common import MeasureError

LOGIC_SUMMARY = re.compile(r"^logic_tb: checks (\d+) failures (\d+)$")
RESET_LINE = re.compile(r"^reset_tb: output (\w+) bits (\d+) unknown (\d+)$")
FAIL_LINE = re.compile(r"^FAIL at ")
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
OUTPUT_PORT = re.compile(r"\boutput\s+(?:logic|wire|reg)?\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)")


def logic_failures(text):
    """Failure count from the logic testbench's output, checked against its own FAIL lines."""
    summaries = [LOGIC_SUMMARY.match(line.strip()) for line in text.splitlines()]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise MeasureError(f"logic_tb printed {len(summaries)} summary lines, 1 expected")
    checks, failures = (int(value) for value in summaries[0].groups())
    if checks == 0:
        raise MeasureError("logic_tb ran no checks")
    listed = sum(1 for line in text.splitlines() if FAIL_LINE.match(line.strip()))
    if listed != failures:
        raise MeasureError(f"logic_tb counts {failures} failures but lists {listed}")
    return checks, failures


def rtl_outputs(source):
    """Width of each output port declared in a SystemVerilog module."""
    ports = {}
    for msb, lsb, name in OUTPUT_PORT.findall(COMMENT.sub(" ", source)):
        ports[name] = abs(int(msb) - int(lsb)) + 1 if msb else 1
    if not ports:
        raise MeasureError("no output ports found in the RTL")
    return ports


def unknown_outputs(text, ports):
    """Unknown output bits after the clear, requiring one line for every port at its full width."""
    read = {}
    for line in text.splitlines():
        match = RESET_LINE.match(line.strip())
        if not match:
            continue
        name, bits, unknown = match.group(1), int(match.group(2)), int(match.group(3))
        if name in read:
            raise MeasureError(f"reset_tb read output {name} twice")
        if unknown > bits:
            raise MeasureError(f"reset_tb: {unknown} unknown bits of {bits} on {name}")
        read[name] = (bits, unknown)
    missing = sorted(set(ports) - set(read))
    if missing:
        raise MeasureError(f"reset_tb did not read output {', '.join(missing)}")
    for name, width in ports.items():
        if read[name][0] != width:
            raise MeasureError(f"reset_tb read {read[name][0]} bits of {name}, the RTL has {width}")
    extra = sorted(set(read) - set(ports))
    if extra:
        raise MeasureError(f"reset_tb read {', '.join(extra)}, which the RTL does not declare")
    return sum(unknown for _, unknown in read.values())
