"""The static bench's DC sweep starts each code from the code before"""

from pathlib import Path

import pytest

from guidearray import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
POINTS = 6


def warm_lines(bench=ROOT / "benches" / "static.sp"):
    """The lines of the static bench that come before its sweep and unset the compatibility mode."""
    lines = bench.read_text().splitlines()
    start = lines.index("unset ngbehavior")
    end = lines.index("source dcwarm.ngs")
    sweep = lines.index("dc VCODE 0 63 1")
    assert end + 1 == sweep, "the static bench must read the command file just before its sweep"
    return lines[start:end + 1]


def sweep(tmp_path, name, before):
    deck = "\n".join([
        "* static_stack: the same solution at every point of a DC sweep",
        *spice.model_lines("tt"),
        (CASES / "static_stack.spice").read_text(),
        ".option noopiter",
        ".control",
        "set filetype=ascii",
        *before,
        f"dc VSWEEP 0 {POINTS - 1} 1",
        "let out = v(OUT)",
        "write out.raw out",
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ])
    vectors = spice.run(tmp_path / name, deck, quiet=True)
    log = (tmp_path / name / "ngspice.log").read_text()
    # ngspice writes a vector of voltage type as v(name)
    return vectors["v(out)"], log.count("Starting dynamic gmin stepping")


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """The case swept once with the bench's lines and once without them."""
    folder = tmp_path_factory.mktemp("static_sweep")
    return sweep(folder, "warm", warm_lines()), sweep(folder, "cold", [])


def test_the_bench_lines_leave_gmin_stepping_to_the_first_point(sweeps):
    (out, stepped), _ = sweeps
    assert len(out) == POINTS
    assert stepped == 1


def test_in_the_compatibility_mode_every_point_takes_gmin_stepping(sweeps):
    """Without the lines the kit's ngbehavior=hsa stays, and every point is solved from the starting guess."""
    (warm, _), (cold, stepped) = sweeps
    assert stepped == POINTS
    # both find the same solution, within the simulator's tolerance
    assert max(abs(a - b) for a, b in zip(warm, cold)) < 1e-5
    assert cold[0] == pytest.approx(1.8 - 63e3 * 9.6e-6, abs=0.05)


def test_a_bench_without_the_command_file_fails(tmp_path):
    bench = tmp_path / "static.sp"
    bench.write_text((ROOT / "benches" / "static.sp").read_text().replace("source dcwarm.ngs\n", ""))
    with pytest.raises(ValueError):
        warm_lines(bench)


def test_a_bench_that_reads_the_file_away_from_its_sweep_fails(tmp_path):
    bench = tmp_path / "static.sp"
    bench.write_text((ROOT / "benches" / "static.sp").read_text().replace("source dcwarm.ngs\n", "source dcwarm.ngs\nop\n"))
    with pytest.raises(AssertionError, match="just before its sweep"):
        warm_lines(bench)
