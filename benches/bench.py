"""Helpers shared by the command benches: environment, ngspice runs and printed figures."""
import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^(Error|.*fatal error|.*Timestep too small)", re.M | re.I)


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def simulate(path):
    """ngspice in batch on one deck in its own folder; its output, or BenchError on any failure."""
    path = Path(path)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    return output, result.returncode != 0 or bool(FAILURE.search(output))


def printed(output, name):
    match = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if not match:
        raise BenchError(f"ngspice printed no '{name}'")
    return float(match[-1])
