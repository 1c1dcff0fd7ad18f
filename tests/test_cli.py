"""Command line as a new user runs it"""

import argparse
import json
import shlex
import shutil
from pathlib import Path

import pytest

from guidearray import cli, fields, mismatch, patterns, plots, sizing, sizing_report
from guidearray.cli import main
from guidearray.layout.segment import pitch as segment_pitch
from command_line import run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
BAD_ARGUMENTS = CASES / "cli_bad_arguments.txt"
FAILING_NGSPICE = CASES / "fake_ngspice_fails.sh"
SHORT_SIZING = FIXTURES / "sizing_short.json"
SHORT_FIT = FIXTURES / "mismatch_nfet_01v8_runs4_seed7.json"

# wording of Python's own errors, which a user must never see
PYTHON_WORDING = ("list indices", "not subscriptable", "object is not", "invalid literal", "NoneType", "Traceback",
                  "invalid int value", "invalid float value", "KeyError", "could not convert", "unsupported operand")


def bad_argument_cases():
    cases = []
    for number, line in enumerate(BAD_ARGUMENTS.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        command, _, message = line.partition(" => ")
        words = command.split()
        cases.append(pytest.param(command.strip(), message.strip(), id=f"line{number}-{words[0]}-{words[1][2:]}"))
    return cases



def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))


@pytest.fixture
def workspace(tmp_path, monkeypatch):
    """A working folder with files in the way of some outputs, and an ngspice that fails at once."""
    (tmp_path / "a_file").write_text("in the way\n")
    (tmp_path / "a_folder.json").mkdir()
    (tmp_path / "fit11.json").write_text(SHORT_FIT.read_text())
    (tmp_path / "fits").mkdir()
    (tmp_path / "fits" / "nfet_01v8_runs2_seed7.json").write_text(SHORT_FIT.read_text())
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("NGSPICE", str(FAILING_NGSPICE))
    return tmp_path


# bad arguments and files, each refused in one line before any work

@pytest.mark.parametrize("command, message", bad_argument_cases())
def test_bad_argument_is_refused_in_one_line(workspace, capsys, command, message):
    before = files_under(workspace)
    argv = shlex.split(command.format(tmp=workspace, cases=CASES, root=ROOT))
    print(f"guidearray {' '.join(argv)}")
    code = run(argv)
    captured = capsys.readouterr()
    error = captured.err.strip()
    assert code not in (0, None), f"exit {code}, stdout {captured.out!r}"
    assert len(error.splitlines()) == 1, error
    assert message in error, error
    assert not any(phrase in error for phrase in PYTHON_WORDING), error
    assert files_under(workspace) == before, "an output was left behind"


# defaults

def test_pattern_defaults_to_hex():
    args = cli.parser().parse_args(["size", "--bits", "6", "--iunit", "10u", "--inl-yield", "0.99", "--vout-max", "1.0"])
    assert args.pattern == "hex"


def subcommands():
    top = cli.parser()
    action = next(item for item in top._actions if isinstance(item, argparse._SubParsersAction))
    return action.choices


@pytest.mark.parametrize("name", ["layout", "mismatch", "size", "place", "gradient", "prove", "drives", "kick"])
def test_help_gives_every_default(name):
    command = subcommands()[name]
    missing = []
    for action in command._actions:
        if isinstance(action, argparse._HelpAction) or not action.option_strings:
            continue
        text = (action.help or "") % {"default": action.default, "prog": command.prog}
        if action.required:
            if "required" not in text:
                missing.append(f"{action.dest}: not said to be required")
        elif action.default not in (None, False) and str(action.default) not in text:
            missing.append(f"{action.dest}: default {action.default!r} not in {text!r}")
        elif action.default is None and "default" not in text and not isinstance(action, argparse._StoreTrueAction):
            missing.append(f"{action.dest}: no default in {text!r}")
        if action.type not in (None, str) and not any(word in text for word in ("at least", " from ", "between", "one of", "above")):
            missing.append(f"{action.dest}: no range in {text!r}")
    assert not missing, missing


def test_size_help_names_the_hex_default(capsys):
    with pytest.raises(SystemExit):
        main(["size", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "--pattern" in text and "default: hex" in text


@pytest.mark.parametrize("name, unit", [
    ("mismatch", "--runs"), ("size", "--iunit"), ("size", "--vout-max"), ("place", "--units"),
    ("layout", "--w"), ("layout", "--l"), ("gradient", "--gm-id"),
])
def test_help_gives_units(name, unit):
    command = subcommands()[name]
    action = next(item for item in command._actions if unit in item.option_strings)
    assert any(word in action.help for word in (" um", " V", " A", "1/V", "pairs", "units of", "uA", "nm")), action.help


# outputs of size

@pytest.fixture
def sized(monkeypatch):
    """Stand in the short form's sizing for the simulations, so the writing alone is tested."""
    result = json.loads(SHORT_SIZING.read_text())
    monkeypatch.setattr(sizing, "size", lambda *rest, **options: result)
    return result


REQUEST = ["size", "--bits", "6", "--iunit", "10u", "--inl-yield", "0.99", "--vout-max", "1.0"]
OUTPUT_NAMES = ["candidates.png", "cs_dummy.spice", "cs_seg.spice", "dac6.json", "sizing.md", "unit_bench.spice"]


def test_size_writes_to_build_by_default(workspace, sized):
    (workspace / "doc").mkdir()
    assert run(REQUEST) == 0
    assert sorted(path.name for path in (workspace / "build" / "sizing").iterdir()) == OUTPUT_NAMES
    assert list((workspace / "doc").iterdir()) == []


def test_size_out_ending_in_json_is_the_result_file(workspace, sized):
    assert run(REQUEST + ["--out", str(workspace / "study" / "short.json")]) == 0
    names = sorted(path.name for path in (workspace / "study").iterdir())
    assert names == sorted(["short.json"] + [name for name in OUTPUT_NAMES if name != "dac6.json"])
    assert json.loads((workspace / "study" / "short.json").read_text()) == sized


def test_size_report_goes_where_asked(workspace, sized):
    assert run(REQUEST + ["--report", str(workspace / "report.md")]) == 0
    assert (workspace / "report.md").read_text() == sizing_report.report(sized, "10u")
    assert not (workspace / "build" / "sizing" / "sizing.md").exists()


def test_size_writes_nothing_when_the_plot_fails(workspace, sized, monkeypatch, capsys):
    def broken(*rest):
        raise OSError("the plot could not be written")

    monkeypatch.setattr(plots, "sizing_plot", broken)
    assert run(REQUEST) == 1
    assert "the plot could not be written" in capsys.readouterr().err
    assert not (workspace / "build" / "sizing").exists() or not list((workspace / "build" / "sizing").iterdir())


def test_size_writes_nothing_when_the_report_fails(workspace, sized, monkeypatch):
    def broken(*rest):
        raise OSError("the report could not be made")

    monkeypatch.setattr(sizing_report, "report", broken)
    assert run(REQUEST + ["--out", str(workspace / "out")]) == 1
    assert not (workspace / "out").exists() or not list((workspace / "out").iterdir())


def test_size_replaces_old_outputs_whole(workspace, sized):
    folder = workspace / "build" / "sizing"
    folder.mkdir(parents=True)
    (folder / "dac6.json").write_text("old\n")
    assert run(REQUEST) == 0
    assert json.loads((folder / "dac6.json").read_text()) == sized
    assert sorted(path.name for path in folder.iterdir()) == OUTPUT_NAMES


def test_unit_bench_holds_the_sizing_levels(workspace, sized):
    assert run(REQUEST) == 0
    text = (workspace / "build" / "sizing" / "unit_bench.spice").read_text()
    assert ".param vcas_v=1.3" in text
    # the lowest full-scale OUTP of the short form is 0.8586 V at ff_high_res, below 0.8587 V at ss
    assert ".param outp_fs_v=0.859" in text


# outputs of mismatch

@pytest.fixture
def measured(monkeypatch):
    """Stand in the 4-run fixture for the simulation."""
    result = json.loads(SHORT_FIT.read_text())
    calls = []

    def measure(device, runs, seed, **options):
        calls.append((device, runs, seed))
        return dict(result, runs=runs, seed=seed)

    monkeypatch.setattr(mismatch, "measure", measure)
    return calls


def test_mismatch_default_name_keeps_runs_and_seed_apart(workspace, measured):
    assert run(["mismatch", "--runs", "4"]) == 0
    assert run(["mismatch", "--runs", "40", "--seed", "8"]) == 0
    names = sorted(path.name for path in (workspace / "build" / "mismatch").iterdir())
    assert names == ["nfet_01v8_runs40_seed8.json", "nfet_01v8_runs40_seed8.png",
                     "nfet_01v8_runs4_seed7.json", "nfet_01v8_runs4_seed7.png"]


def test_mismatch_out_ending_in_json_is_a_file(workspace, measured):
    assert run(["mismatch", "--runs", "4", "--out", "fit12.json"]) == 0
    assert (workspace / "fit12.json").is_file() and (workspace / "fit12.png").is_file()
    assert mismatch.load(workspace / "fit12.json")["runs"] == 4


def test_mismatch_force_replaces_a_fit(workspace, measured, capsys):
    assert run(["mismatch", "--runs", "2", "--out", "fits"]) == 1
    assert measured == []
    assert "--force" in capsys.readouterr().err
    assert run(["mismatch", "--runs", "2", "--out", "fits", "--force"]) == 0
    assert measured == [("nfet_01v8", 2, 7)]


def test_size_reads_the_default_fit_by_default():
    args = cli.parser().parse_args(REQUEST)
    assert args.fit == "build/mismatch/nfet_01v8_runs40_seed7.json" == sizing.DEFAULT_FIT


def test_seed_at_both_ends_is_taken():
    for seed in ("1", "2147483647"):
        assert cli.parser().parse_args(["mismatch", "--seed", seed]).seed == int(seed)


# outputs of place

def test_place_out_ending_in_json_is_the_result_file(workspace):
    assert run(["place", "--pattern", "hex", "--sizing", str(CASES / "sizing_segment_cell.json"),
                "--out", "core.json"]) == 0
    assert sorted(path.name for path in workspace.iterdir() if path.name.startswith("core")) == ["core.json", "core.png"]


def test_layout_draws_nothing_before_its_sizes_are_checked(workspace, monkeypatch):
    drawn = []
    monkeypatch.setattr(cli, "build", lambda name, *rest: drawn.append(name))
    assert run(["layout", "--w", "0.3", "--l", "1"]) == 1
    assert drawn == []


def test_layout_writes_no_cell_when_a_later_one_fails(workspace, monkeypatch, capsys):
    def fail_on_slice(name, *rest):
        if name == "unit_slice":
            raise cli.LayoutError("unit_slice could not be drawn")
        return real(name, *rest)

    real = cli.build
    monkeypatch.setattr(cli, "build", fail_on_slice)
    assert run(["layout", "--w", "1", "--l", "1", "--out", "gds"]) == 1
    assert "unit_slice could not be drawn" in capsys.readouterr().err
    assert not (workspace / "gds").exists()


def test_layout_writes_every_signed_off_cell(workspace):
    (workspace / "placement").mkdir()
    for pattern in ("hex", "circ2"):
        placement = patterns.place(pattern, 63, 1, cell_nm=segment_pitch(1000, 1000))
        (workspace / "placement" / f"{pattern}.json").write_text(json.dumps(placement))
    assert run(["layout", "--w", "1", "--l", "1", "--out", "gds", "--placements", "placement"]) == 0
    assert sorted(path.name for path in (workspace / "gds").iterdir()) == [
        "cs_array_circ2.gds", "cs_array_circ2.md", "cs_array_circ2.png", "cs_array_circ2.spice",
        "cs_array_hex.gds", "cs_array_hex.md", "cs_array_hex.png", "cs_array_hex.spice", "dac6_bias.gds",
        "dac6_core.gds", "dac6_core.md", "dac6_core.spice", "dac6_loads.gds", "sw_cell.gds", "sw_row.gds",
        "sw_row.spice", "unit_slice.gds"]


def test_layout_writes_nothing_when_one_array_has_no_placement(workspace, capsys):
    assert run(["layout", "--w", "1", "--l", "1", "--out", "gds", "--placements", "placement"]) == 1
    assert "no such placement file" in capsys.readouterr().err
    assert not (workspace / "gds").exists()


# field checks shared by the loaders

class CaseError(Exception):
    pass


def gradient_like(tmp_path, terms):
    path = tmp_path / "gradient.json"
    path.write_text(json.dumps({"coordinates": "rim", "terms": terms}))
    return fields.read(path, CaseError, "gradient file"), path


def test_entries_check_every_value_by_kind(tmp_path):
    data, path = gradient_like(tmp_path, {"a10": 0.015, "a01": "0.009"})
    entries = data["terms"].entries()
    assert [name for name, _ in entries] == ["a10", "a01"]
    assert entries[0][1].number() == 0.015
    with pytest.raises(CaseError) as caught:
        entries[1][1].number()
    assert str(caught.value) == f'{path}: terms.a01 is the text "0.009", not a number'


@pytest.mark.parametrize("value, low, high, taken", [(1.0, 1, 2, True), (0.999, 1, 2, False), (2.0, 1, 2, True),
                                                     (2.001, 1, 2, False), (3, None, 3, True), (4, None, 3, False)],
                         ids=["low_end", "below", "high_end", "above", "at_most", "past_most"])
def test_number_bounds_are_inclusive(tmp_path, value, low, high, taken):
    data, path = gradient_like(tmp_path, {"a10": value})
    field = data["terms"]["a10"]
    if taken:
        assert field.number(low, high) == value
    else:
        with pytest.raises(CaseError, match="but must be"):
            field.number(low, high)


def test_missing_file_gives_the_loaders_words(tmp_path):
    with pytest.raises(CaseError, match="no such gradient file"):
        fields.read(tmp_path / "nosuch.json", CaseError, "gradient file")
    with pytest.raises(CaseError, match="run 'guidearray size' first"):
        fields.read(tmp_path / "nosuch.json", CaseError, "sizing", missing="no sizing, run 'guidearray size' first")
