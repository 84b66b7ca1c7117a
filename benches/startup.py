"""Start-up bench: supply ramp and enable step against a forced run of its own."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))

from benches.bench import BenchError, env, printed, simulate  # noqa: E402

# ngspice notes any fallback from plain Newton iteration at the operating point
FALLBACK = re.compile(r"^.*(gmin stepping|source stepping|Transient op).*$", re.M | re.I)


def deck(name):
    title, *body = (BENCHES / name).read_text().splitlines()
    body = [re.sub(r"^\.include (\S+)$", lambda match: f".include {BENCHES / match[1]}", line) for line in body]
    return "\n".join([
        title,
        Path(env("SIGNOFF_HEADER")).read_text(),
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'cells' / 'lna_stage.spice'}",
        *body,
        "",
    ])


def run(name, log):
    folder = Path(env("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(deck(f"{name}.sp"))
    output, failed = simulate(path)
    (folder / f"{name}.log").write_text(output)
    log.append(output)
    if failed:
        raise BenchError(f"ngspice failed in {name} (see {folder / (name + '.log')})")
    return output


def worst(ratios):
    return max(ratios, key=lambda ratio: abs(ratio - 1))


def main():
    log = []
    started = run("startup", log)
    forced = run("startup_forced", log)

    # FORCED OPERATING POINT
    # A fallback would let the forced copy find its state through a path like the one under test.
    fallback = FALLBACK.findall(forced)
    if fallback:
        raise BenchError(f"forced operating point fell back to '{fallback[0].strip()}' (see startup_forced.log)")
    iterations = re.search(r"^Total iterations = (\d+)", forced, re.M)
    if not iterations:
        raise BenchError("ngspice printed no iteration count for the forced operating point")
    print(f"# forced operating point by plain Newton iteration, {iterations[1]} iterations, no gmin, source or transient stepping")

    # WORST RATIO
    ratios = {}
    for case in ("ramp", "step"):
        ratios[case] = worst([printed(started, f"{feed}_{case}") / printed(forced, f"{feed}_forced")
                              for feed in ("main", "buf", "dac")])
    print(f"main_ma = {printed(forced, 'main_forced') * 1e3:.5g}")
    print(f"ratio_ramp = {ratios['ramp']:.5g}")
    print(f"ratio_enable = {ratios['step']:.5g}")
    print(f"current_ratio = {worst(ratios.values()):.5g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
