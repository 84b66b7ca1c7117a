import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# every script that signoff or a record target runs
SCRIPTS = sorted([*ROOT.glob("benches/*.py"), *ROOT.glob("measure/*.py"), ROOT / "flow/run.py", ROOT / "crossings/run.py"])


def timed_calls(path, root=ROOT):
    """Calls in one file that give a timeout argument, or that name TimeoutExpired."""
    found = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Call) and any(keyword.arg == "timeout" for keyword in node.keywords):
            found.append(f"{path.relative_to(root)}:{node.lineno} passes a timeout")
        if isinstance(node, ast.Attribute) and node.attr == "TimeoutExpired":
            found.append(f"{path.relative_to(root)}:{node.lineno} names TimeoutExpired")
    return found


def test_scripts_found():
    names = {path.relative_to(ROOT).as_posix() for path in SCRIPTS}
    assert {"benches/bench.py", "benches/model.py", "benches/logic.py", "benches/trim_record.py", "flow/run.py"} <= names


def test_no_bench_has_a_wall_clock_timeout():
    found = [item for path in SCRIPTS for item in timed_calls(path)]
    assert found == []


def test_a_timeout_is_found(tmp_path):
    script = tmp_path / "bench.py"
    script.write_text("import subprocess\nsubprocess.run(['true'], timeout=5)\n")
    assert timed_calls(script, tmp_path) == ["bench.py:2 passes a timeout"]
