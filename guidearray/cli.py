"""guidearray command line"""

import argparse
import json
import os
import re
import sys
import tempfile
from pathlib import Path

from . import gradient, mismatch, patterns, plots, sizing, sizing_report, spice
from .layout.build import DRAWN, build, library_cells
from .layout.mosfet import check_size
from .layout.rules import LayoutError
from .spice import SpiceError


class CommandError(Exception):
    pass


ERRORS = (CommandError, LayoutError, SpiceError, mismatch.MismatchError, sizing.SizingError, patterns.PlacementError,
          gradient.GradientError, OSError)
DEFAULT_SIZING = "build/sizing/dac6.json"


# outputs

def result_file(out, name, option="--out"):
    """Return the result file of an --out: the file itself when it ends in .json, else the named file inside it."""
    out = Path(out)
    if out.suffix == ".json":
        if out.is_dir():
            raise CommandError(f"{out} is a folder, but {option} ending in .json names the result file")
        return out
    if out.exists() and not out.is_dir():
        raise CommandError(f"{out} is a file, but {option} without .json names a folder")
    return out / name


def need_file(path, option):
    if Path(path).is_dir():
        raise CommandError(f"{path} is a folder, but {option} names a file")


def need_folder(path, option):
    if Path(path).exists() and not Path(path).is_dir():
        raise CommandError(f"{path} is a file, but {option} names a folder")


def picture(draw, *arguments):
    """Return the PNG bytes of a plot, drawn in a scratch folder."""
    with tempfile.TemporaryDirectory() as folder:
        return draw(*arguments, Path(folder) / "plot.png").read_bytes()


def write_files(contents):
    """Write every file under a temporary name beside it, then rename them all.

    A command that fails before this leaves no output, and one that fails
    while writing leaves no part-written file.
    """
    mask = os.umask(0)
    os.umask(mask)
    staged = []
    try:
        for path, content in contents.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            staged.append(temporary)
            with os.fdopen(handle, "wb") as stream:
                stream.write(content if isinstance(content, bytes) else content.encode())
            os.chmod(temporary, 0o666 & ~mask)
        for temporary, path in zip(staged, contents):
            os.replace(temporary, path)
    finally:
        for temporary in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
    return list(contents)


# commands

def layout_command(args):
    out = Path(args.out)
    if out.suffix == ".json":
        raise CommandError(f"--out of layout names a folder, not a .json file: {out}")
    need_folder(out, "--out")
    if (args.w is None) != (args.l is None):
        raise LayoutError("give both --w and --l, or neither to take the size from the sizing")
    if args.w is None:
        _, w, l = sizing.load(args.sizing)
    else:
        w, l = args.w, args.l
    names = args.cells or library_cells()
    unknown = [name for name in names if name not in DRAWN]
    if unknown:
        raise LayoutError(f"unknown cell '{unknown[0]}': drawn cells are {', '.join(DRAWN)}")
    check_size("nfet_01v8", w, l, 1)

    # draw every cell, then write them together with the files typed out beside them
    drawn = {}
    for name in names:
        texts = {}
        with tempfile.TemporaryDirectory() as folder:
            scratch = Path(folder) / f"{name}.gds"
            build(name, w, l, args.placements, texts).write(str(scratch))
            drawn[out / f"{name}.gds"] = scratch.read_bytes()
        drawn.update({out / file: text for file, text in texts.items()})
        print(f"layout {name}: drawn (segment W = {w} um, L = {l} um)")
    for path in write_files(drawn):
        print(f"layout: wrote {path}")


def mismatch_command(args):
    path = result_file(args.out, mismatch.default_name(args.device, args.runs, args.seed))
    plot = path.with_suffix(".png")
    if path.exists() and not args.force:
        raise CommandError(f"{path} exists, give --force to replace it")
    need_file(plot, "the plot beside --out")
    result = mismatch.measure(args.device, args.runs, args.seed, run_root=args.run_root)
    write_files({path: json.dumps(result, indent=1) + "\n", plot: picture(plots.mismatch_plot, result)})
    print(mismatch.table(result))
    print(f"mismatch {args.device}: wrote {path} and {plot}")


def size_command(args):
    # name and check every output before the first simulation
    path = result_file(args.out, "dac6.json")
    report = Path(args.report) if args.report else path.parent / "sizing.md"
    need_file(report, "--report")
    cells = Path(args.cells_out) if args.cells_out else path.parent
    need_folder(cells, "--cells-out")
    iunit = sizing.parse_current(args.iunit)
    result = sizing.size(args.bits, iunit, args.inl_yield, args.vout_max, args.pattern, args.fit,
                         run_root=args.run_root, cache_root=args.cache, check_units=args.check_units,
                         trials=args.trials)

    # make every output, then write them together
    outputs = {path: json.dumps(result, indent=1) + "\n", report: sizing_report.report(result, args.iunit)}
    for name, text in sizing_report.segment_netlists(result["segment"]["w_um"], result["segment"]["l_um"]).items():
        outputs[cells / name] = text
    outputs[path.parent / "unit_bench.spice"] = sizing_report.unit_bench(result)
    outputs[path.parent / "candidates.png"] = picture(plots.sizing_plot, result)
    for item in write_files(outputs):
        print(f"size: wrote {item}")


def place_command(args):
    path = result_file(args.out, f"{args.pattern}.json")
    plot = path.with_suffix(".png")
    need_file(plot, "the map beside --out")
    cell = sizing.segment_cell(args.sizing)
    placement = patterns.place(args.pattern, args.units, args.dummies, cell)
    write_files({path: json.dumps(placement, indent=1) + "\n", plot: picture(plots.placement_map, placement)})
    source = placement["pitch_source"]
    print(f"place {args.pattern}: {args.units} units of {placement['segments_per_unit']} segments, "
          f"pitch {placement['pitch_nm'][0]} by {placement['pitch_nm'][1]} nm "
          f"(cell {source['cell_nm'][0]} nm, {source['tracks_per_column']} drain tracks need {source['track_pitch_nm']} nm)")
    print(f"place {args.pattern}: wrote {path} and {plot}")


def gradient_command(args):
    if args.check and args.mode != "segment":
        raise gradient.GradientError("--check judges the per-segment figure, so it cannot be given with --mode unit")
    if args.gm_id is not None:
        model = gradient.FirstOrder(args.gm_id)
    else:
        model = gradient.curve_from_sizing(args.sizing, args.corner)
    if args.json:
        need_file(args.json, "--json")
    result = gradient.run(args.placement, args.coeffs, model, args.order, args.mode)
    print(gradient.table(result))
    if args.json:
        write_files({Path(args.json): json.dumps(result, indent=1) + "\n"})
        print(f"gradient: wrote {args.json}")
    if args.check and result["inl_lsb"] > gradient.INL_LIMIT:
        raise gradient.GradientError(f"systematic INL {result['inl_lsb']:.4f} LSB of {result['pattern']} is above "
                                     f"{gradient.INL_LIMIT} LSB")
    if args.check:
        print(f"gradient: systematic INL {result['inl_lsb']:.4f} LSB is within {gradient.INL_LIMIT} LSB")


def drives_command(args):
    from . import drives

    out = Path(args.out)
    need_file(out, "--out")
    try:
        text = drives.static_drives(args.placement) if args.edge_ps is None else \
            drives.edged_drives(args.placement, args.edge_ps)
    except drives.DriveError as error:
        raise CommandError(str(error)) from None
    for path in write_files({out: text}):
        print(f"drives: wrote {path}")


def wirecap_command(args):
    # load the estimate and the array only for this command
    from . import wirecap
    from .layout.build import new_layout
    from .layout.cs_array import CsArray

    try:
        caps = wirecap.unit_caps(args.netlist, args.nets)
        hand = None
        if args.placement:
            _, w, l = sizing.load(args.sizing)
            array = CsArray(args.placement, w, l)
            array.draw(new_layout())
            hand = wirecap.hand_caps(array, args.nets)
            wirecap.compare(caps, hand, args.netlist, args.placement)
    except wirecap.WirecapError as error:
        raise CommandError(str(error)) from None
    print(wirecap.report(caps, hand, args.netlist))


def margins_command(args):
    from . import margins

    path = args.log
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise CommandError("give the bias bench log, or run under signoff with SIGNOFF_DIR set")
        path = Path(folder) / "run.log"
    try:
        print(margins.report(path))
    except margins.MarginError as error:
        raise CommandError(str(error)) from None


def run_files(given, need):
    """Paths of a bench's outputs, from pairs of the path given (or None) and its name in signoff's run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if any(path is None for path, _ in given) and not folder:
        raise CommandError(f"{need}, or run under signoff with SIGNOFF_DIR set")
    return [Path(path) if path else Path(folder) / name for path, name in given]


def linearity_command(args):
    from . import linearity

    curve, log = run_files([(args.curve, "static.dat"), (args.log, "run.log")],
                           "give the transfer curve and the bench log")
    try:
        inl_limit, dnl_limit = linearity.read_limits(log)
        print(linearity.report(linearity.figures(linearity.read_curve(curve), inl_limit, dnl_limit)))
    except linearity.LinearityError as error:
        raise CommandError(str(error)) from None


def kick_command(args):
    from . import kick

    dc, samples = run_files([(args.dc, "kick_dc.dat"), (args.samples, "kick_samples.dat")], "give --dc and --samples")
    try:
        print(kick.report(kick.figures(kick.read_dc(dc), kick.read_samples(samples))))
    except kick.KickError as error:
        raise CommandError(str(error)) from None


def gradientsim_command(args):
    from . import gradient_bench, linearity

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if not folder or not header:
        raise CommandError("give --folder and --header, or run under signoff with SIGNOFF_DIR and SIGNOFF_HEADER set")
    need_folder(folder, "--folder")
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        figures = gradient_bench.run(args.netlist, args.placement, args.coeffs, folder, header, args.bench)
    except (gradient_bench.BenchError, linearity.LinearityError, SpiceError) as error:
        raise CommandError(str(error)) from None
    print(linearity.report(figures))


def prove_command(args):
    # sympy is loaded only for the proofs
    from . import proof

    try:
        if args.table1:
            print(proof.table1_text(proof.table1(args.gm_id)))
            return
        proved = proof.prove(args.placement)
    except proof.ProofError as error:
        raise CommandError(str(error)) from None
    if not proved:
        raise CommandError("not every claim was proved")


def ringcheck_command(args):
    from . import ringcheck

    report = ringcheck.check(args.gds)
    for fault in report.faults:
        print(f"ringcheck: {fault}")
    if report.faults:
        count = len(report.faults)
        raise CommandError(f"{args.gds} fails the ring check with {count} fault{'' if count == 1 else 's'}")
    print(f"ringcheck {report.summary}")


def drivecheck_command(args):
    from . import drivecheck

    report = drivecheck.check(args.gds, args.placement)
    for _, fault in report.faults:
        print(f"drivecheck: {fault}")
    print(f"drive_faults = {report.drive_faults}")
    if report.faults:
        count = report.drive_faults
        raise CommandError(f"{args.gds} fails the drive check, {count} of {report.drives} drive"
                           f"{'' if report.drives == 1 else 's'} with a fault")
    print(f"drivecheck {report.summary}")


class Parser(argparse.ArgumentParser):
    """Argument parser that reports a bad argument in one line."""

    def error(self, message):
        # "argument --seed: must be ..." reads as "--seed must be ..."
        match = re.match(r"argument (\S+): (must .*)", message)
        if match:
            message = f"{match.group(1).split('/')[0]} {match.group(2)}"
        self.exit(2, f"{self.prog}: {message}\n")


def integer(low, high=None):
    """Argument type of an integer within a range."""
    allowed = f"from {low} to {high}" if high is not None else f"of at least {low}"

    def read(text):
        if not re.fullmatch(r"[+-]?\d+", text.strip()) or not (low <= int(text) and (high is None or int(text) <= high)):
            raise argparse.ArgumentTypeError(f"must be an integer {allowed}, not {text}")
        return int(text)
    return read


def number(unit):
    """Argument type of a finite number, whose range is checked by the command."""
    def read(text):
        try:
            value = float(text)
        except ValueError:
            value = float("nan")
        if value != value or value in (float("inf"), float("-inf")):
            raise argparse.ArgumentTypeError(f"must be a number in {unit}, not {text}")
        return value
    return read


def one_of(choices):
    def read(text):
        if text not in choices:
            listed = " or ".join(choices) if len(choices) == 2 else "one of " + ", ".join(choices)
            raise argparse.ArgumentTypeError(f"must be {listed}, not {text}")
        return text
    return read


# options whose value may start with a minus sign
SIGNED = ("--iunit", "--vout-max", "--inl-yield", "--units", "--dummies", "--order", "--gm-id", "--bits",
          "--runs", "--seed", "--trials", "--check-units", "--w", "--l")


def join_signed(argv):
    """Join '--option -value' into '--option=-value', because argparse takes '-10u' for an option."""
    joined = []
    index = 0
    while index < len(argv):
        item = argv[index]
        if item in SIGNED and index + 1 < len(argv) and argv[index + 1].startswith("-") and argv[index + 1][1:2].isdigit():
            joined.append(f"{item}={argv[index + 1]}")
            index += 2
        else:
            joined.append(item)
            index += 1
    return joined


def parser():
    top = Parser(prog="guidearray", description="Size and place the matched unit array of a current-steering DAC.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    seeds = mismatch.SEEDS

    draw = commands.add_parser("layout", help="write the GDS of the drawn cells")
    draw.add_argument("cells", nargs="*", help=f"cells to draw, of {', '.join(DRAWN)} (default: the cells of [library] in signoff/dac6.toml)")
    draw.add_argument("--out", default="build/gds", help="folder of the GDS files, never a .json name (default: %(default)s)")
    draw.add_argument("--sizing", default=DEFAULT_SIZING,
                      help="sizing that gives the segment's W and L, read when --w and --l are not given (default: %(default)s)")
    draw.add_argument("--placements", default="build/placement",
                      help="folder of the placement files <pattern>.json that the unit arrays are drawn from "
                           "(default: %(default)s)")
    draw.add_argument("--w", type=number("um"),
                      help="segment W in um, at least 0.42 um, given with --l (default: the sizing's)")
    draw.add_argument("--l", type=number("um"),
                      help="segment L in um, at least 0.15 um, given with --w (default: the sizing's)")
    draw.set_defaults(run=layout_command)

    fit = commands.add_parser("mismatch", help="fit the mismatch of a device from the kit's Monte Carlo models")
    fit.add_argument("--device", default="nfet_01v8", help=f"device of the kit, one of {', '.join(mismatch.DEVICES)} "
                     "(default: %(default)s)")
    fit.add_argument("--runs", type=integer(2), default=40,
                     help="pairs of each of the 16 geometries, at least 2 (default: %(default)s)")
    fit.add_argument("--seed", type=integer(*seeds), default=7,
                     help=f"ngspice seed, an integer from {seeds[0]} to {seeds[1]} (default: %(default)s)")
    fit.add_argument("--out", default="build/mismatch",
                     help="folder of the fit, which is named <device>_runs<R>_seed<S>.json with its plot beside it, "
                          "or the fit's own file when the name ends in .json (default: %(default)s)")
    fit.add_argument("--force", action="store_true", help="replace a fit file that exists")
    fit.add_argument("--run-root", default="build/run", help="folder of the ngspice jobs (default: %(default)s)")
    fit.set_defaults(run=mismatch_command)

    size = commands.add_parser("size", help="size the segment for an INL yield")
    size.add_argument("--bits", type=integer(1, 10), required=True, help="resolution, from 1 to 10 bits (required)")
    size.add_argument("--iunit", required=True,
                      help="unit current in A with an SI prefix, above 0, for example 10u (required)")
    size.add_argument("--inl-yield", type=number("share of arrays"), required=True,
                      help="share of arrays with every |INL| within 0.5 LSB, between 0 and 1 (required)")
    size.add_argument("--vout-max", type=number("V"), required=True,
                      help="largest drop of an output below VDD in V, above 0 and at most the lowest VDD less 0.2 V "
                           "(required)")
    size.add_argument("--pattern", default="hex", help=f"placement pattern, one of {', '.join(patterns.PATTERNS)}, "
                      "which sets the segments of a unit (default: hex, the pattern of the core)")
    size.add_argument("--fit", default=sizing.DEFAULT_FIT,
                      help="mismatch fit of the segment device (default: %(default)s, the fit of the default "
                           "mismatch command)")
    size.add_argument("--out", default="build/sizing",
                      help="folder of dac6.json and its companions, or the sizing's own file when the name ends in "
                           ".json, with the companions beside it (default: %(default)s)")
    size.add_argument("--report", help="sizing report (default: sizing.md beside the sizing, build/sizing/sizing.md)")
    size.add_argument("--cells-out", help="folder of the segment netlists cs_seg.spice and cs_dummy.spice "
                                          "(default: beside the sizing)")
    size.add_argument("--cache", default="build/gmid", help="folder of the gm/ID tables (default: %(default)s)")
    size.add_argument("--trials", type=integer(100), default=sizing.YIELD_TRIALS,
                      help="arrays drawn for the yield, at least 100 (default: %(default)s)")
    size.add_argument("--check-units", type=integer(2), default=sizing.CHECK_UNITS,
                      help="units of the Monte Carlo check at tt and ff, at least 2 (default: %(default)s)")
    size.add_argument("--run-root", default="build/run", help="folder of the ngspice jobs (default: %(default)s)")
    size.set_defaults(run=size_command)

    placer = commands.add_parser("place", help="place the units in a pattern")
    placer.add_argument("--units", type=integer(1), default=63,
                        help="units of the array, at least 1: 2^N - 1 for hex, one less than a square for the "
                             "others (default: %(default)s)")
    placer.add_argument("--pattern", required=True, help=f"one of {', '.join(patterns.PATTERNS)} (required)")
    placer.add_argument("--dummies", type=integer(0), default=1,
                        help="rings of dummy segments, at least 0 (default: %(default)s)")
    placer.add_argument("--sizing", default=DEFAULT_SIZING,
                        help="sizing that gives the segment cell (default: %(default)s)")
    placer.add_argument("--out", default="build/placement",
                        help="folder of <pattern>.json and its map, or the placement's own file when the name ends "
                             "in .json, with the map beside it (default: %(default)s)")
    placer.set_defaults(run=place_command)

    corners = list(spice.CORNERS)
    study = commands.add_parser("gradient", help="systematic error of a placement under a gradient")
    study.add_argument("--placement", required=True, help="placement file, as written by place (required)")
    study.add_argument("--coeffs", required=True,
                       help="gradient file of threshold terms in V, as spec/gradient_stress.json (required)")
    study.add_argument("--sizing", default=DEFAULT_SIZING,
                       help="sizing that gives the segment's curve of drain current against gate voltage (default: %(default)s)")
    study.add_argument("--corner", type=one_of(corners), default="tt",
                       help=f"corner of the sizing's segment curve, one of {', '.join(corners)} (default: %(default)s)")
    study.add_argument("--mode", type=one_of(("segment", "unit")), default="segment",
                       help="one of segment (each segment shifted by its own gradient, with the curvature of the "
                            "segment's current) or unit (every segment of a unit shifted by the unit's mean, as the "
                            "core's gradient bench applies it) (default: %(default)s)")
    study.add_argument("--gm-id", type=number("1/V"),
                       help="gm/ID of the segment in 1/V, above 0, a first-order override of the sizing's curve "
                            "(default: the sizing's)")
    study.add_argument("--order", type=integer(1),
                       help="keep the terms up to this order, at least 1 (default: every term)")
    study.add_argument("--json", help="write the result to this JSON file (default: none)")
    study.add_argument("--check", action="store_true",
                       help=f"exit non-zero when the per-segment systematic INL is above {gradient.INL_LIMIT} LSB")
    study.set_defaults(run=gradient_command)

    drive = commands.add_parser("drives", help="write the behavioural unit drives of the static benches")
    drive.add_argument("--placement", default="build/placement/hex.json",
                       help="placement file whose sequence gives each unit's rank (default: %(default)s)")
    drive.add_argument("--out", default="build/benches/static_drives.spice",
                       help="SPICE file of the subcircuit static_drives (default: %(default)s)")
    drive.add_argument("--edge-ps", type=float, metavar="PS",
                       help="write the subcircuit edged_drives instead, each drive with a 10 to 90 %% edge of PS ps, "
                            "from 10 to 2000 (default: none, the static drives)")
    drive.set_defaults(run=drives_command)

    caps = commands.add_parser("wirecap", help="wiring capacitance of the unit nets of an extracted netlist")
    caps.add_argument("netlist", help="flat extracted netlist, as signoff's netlists/cs_array_hex.spice (required)")
    caps.add_argument("--nets", default="U",
                      help="prefix of the unit nets: PREFIX0, PREFIX1, ... and their pieces PREFIX<n>__* "
                           "(default: %(default)s)")
    caps.add_argument("--placement",
                      help="placement file of the extracted array, to print the hand estimate of every net from its "
                           "drawn tracks and trunks beside the extracted figure (default: none)")
    caps.add_argument("--sizing", default=DEFAULT_SIZING,
                      help="sizing that gives the segment's W and L of the array drawn for --placement "
                           "(default: %(default)s)")
    caps.set_defaults(run=wirecap_command)

    bias = commands.add_parser("margins", help="saturation margins from the log of the bias bench")
    bias.add_argument("log", nargs="?",
                      help="log of one run of benches/bias.sp (default: run.log in the folder that signoff gives "
                           "as SIGNOFF_DIR)")
    bias.set_defaults(run=margins_command)

    static = commands.add_parser("linearity", help="INL, DNL and full scale from the transfer curve of the static bench")
    static.add_argument("curve", nargs="?",
                        help="transfer curve that benches/static.sp writes, the code with V(OUTP) - V(OUTN) and the "
                             "currents of LOADP and LOADN (default: static.dat in the folder that signoff gives as "
                             "SIGNOFF_DIR)")
    static.add_argument("--log",
                        help="log of the same run, which holds the corner's inl_limit_lsb and dnl_limit_lsb "
                             "(default: run.log in the folder that signoff gives as SIGNOFF_DIR)")
    static.set_defaults(run=linearity_command)

    kicked = commands.add_parser("kick", help="disturbance of IREF, VCAS and the output current from the kick bench")
    kicked.add_argument("--dc", metavar="FILE",
                        help="operating points at every code that benches/kick.sp writes (default: kick_dc.dat in "
                             "the folder that signoff gives as SIGNOFF_DIR)")
    kicked.add_argument("--samples", metavar="FILE",
                        help="samples of the same run's transient, one code and its values a line (default: "
                             "kick_samples.dat in the folder that signoff gives as SIGNOFF_DIR)")
    kicked.set_defaults(run=kick_command)

    resim = commands.add_parser("gradientsim", help="re-simulate the gradient on the extracted core's static sweep")
    resim.add_argument("netlist", help="flat extracted netlist of the core, as signoff's $SIGNOFF_NETLIST (required)")
    resim.add_argument("--placement", default="build/placement/hex.json",
                       help="placement file that the core's array was drawn from (default: %(default)s)")
    resim.add_argument("--coeffs", default="spec/gradient_stress.json",
                       help="gradient file of threshold terms in V (default: %(default)s)")
    resim.add_argument("--bench", default="benches/static.sp",
                       help="static bench deck that is swept on the shifted netlist (default: %(default)s)")
    resim.add_argument("--header", help="models and corner parameters to include (default: $SIGNOFF_HEADER)")
    resim.add_argument("--folder", help="run folder of the sweep (default: $SIGNOFF_DIR)")
    resim.set_defaults(run=gradientsim_command)

    prover = commands.add_parser("prove", help="prove the cancellation claims with sympy")
    prover.add_argument("--placement", help="also check every orbit of this placement file (default: none)")
    prover.add_argument("--table1", action="store_true",
                        help="print the two-device comparison with Table 1 of the matching paper instead")
    prover.add_argument("--gm-id", type=number("1/V"), default=8.0,
                        help="gm/ID of the two devices of --table1 in 1/V, above 0 (default: %(default)s)")
    prover.set_defaults(run=prove_command)

    ring = commands.add_parser("ringcheck", help="check the guard ring and the dummy neighbours of a GDS")
    ring.add_argument("gds", help="GDS file of one top cell, read as drawn")
    ring.set_defaults(run=ringcheck_command)

    drives = commands.add_parser("drivecheck", help="check that every drive of a drawn core steers its own unit")
    drives.add_argument("gds", help="GDS file of the core, one top cell holding the array and the switch row")
    drives.add_argument("--placement", required=True,
                        help="placement file that the core's array was drawn from, as build/placement/hex.json "
                             "(required)")
    drives.set_defaults(run=drivecheck_command)
    return top


def main(argv=None):
    args = parser().parse_args(join_signed(sys.argv[1:] if argv is None else list(argv)))
    try:
        args.run(args)
    except ERRORS as error:
        print(f"guidearray {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
