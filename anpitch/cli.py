import argparse
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from anpitch import ROOT, configuration
from anpitch.benches import clamp, dc, hold, margin, pull, static, stress, thresholds, vddoff
from anpitch.layout import lef, planner, qa
from anpitch.views import characterise, liberty, report, verilog
from anpitch.errors import AnpitchError
from anpitch.layout.rules import RuleTable


def plan(cell, root=ROOT, rules=None):
    stale = [root / "build" / "plan" / f"{cell}.json", root / "build" / "gds" / f"{cell}.gds"]
    for path in stale:
        path.unlink(missing_ok=True)
    return planner.write(cell, root=root, rules=rules)


def draw(cell):
    plan_path = ROOT / "build" / "plan" / f"{cell}.json"
    out = ROOT / "build" / "gds" / f"{cell}.gds"
    if not plan_path.exists():
        raise AnpitchError(f"{cell}: no plan, run 'anpitch plan {cell}' first")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    command = ["klayout", "-zz", "-rd", f"plan={plan_path}", "-rd", f"rules={ROOT / 'rules' / 'sg13g2_rules.toml'}",
               "-rd", f"out={out}", "-r", str(ROOT / "klayout" / "draw_slice.rb")]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise AnpitchError("klayout is not on PATH")
    except subprocess.TimeoutExpired:
        raise AnpitchError(f"{cell}: klayout did not finish drawing within 600 s")
    if result.returncode != 0 or not out.exists():
        out.unlink(missing_ok=True)
        message = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise AnpitchError(f"{cell}: draw failed: {message}")
    return out


def timing_models(cells, out=None):
    corners = configuration.read_corners(ROOT / characterise.CONFIG)
    typical = next((corner.name for corner in corners if corner.process == "tt"), corners[0].name)
    libraries = []
    for corner in corners:
        path = characterise.library_path(corner.name)
        if not path.is_file():
            raise AnpitchError(f"no {path.relative_to(ROOT)}, run 'anpitch characterise' first")
        libraries.append((corner.name, liberty.read(path)))
    models = [(cell, ROOT / "cells" / cell / f"{cell}.v") for cell in cells]
    out = Path(out) if out else ROOT / "build" / "views" / "verilog" / "anp_slices.v"
    out.unlink(missing_ok=True)
    text = verilog.render(models, libraries, typical)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def threshold_figures(args):
    if args.windows:
        if args.signoff or args.bounce or args.corner != thresholds.TYPICAL:
            raise AnpitchError("--windows writes the quiet thresholds of the typical corner only")
        out = ROOT / "build" / "views" / thresholds.WINDOWS
        print(thresholds.write_windows(args.cells, out).relative_to(ROOT))
        return 0
    run = "bounce" if args.bounce else "quiet"
    return print_benches(args, thresholds, lambda bench, folder: thresholds.measure(bench, folder / run,
                                                                                    bounce=args.bounce))


# command benches with no options of their own, each a module with bench_from_signoff, bench_from_build and measure
PLAIN_BENCHES = {
    "static": (static, "supply currents with the input held low, then high"),
    "margin": (margin, "output edges of an up-converter with its pull-downs weakened"),
    "stress": (stress, "largest device voltages over a stepped swing of A"),
    "hold": (hold, "keeper currents against a driver of A, with S held as the receiver leaves it"),
    "vddoff": (vddoff, "VDDIO current, Y and hv device voltages 20 ms after VDD falls with A following it"),
    "clamp": (clamp, "Y and the VDD current of an isolation cell with ISO high and A held at each level"),
    "pull": (pull, "equivalent resistance of a pull cell from the current into A at 0 V and VDDIO, and A left open"),
    "dc": (dc, "PAD to Y resistance at each rppd section, and the leakage into Y with PAD open"),
}


def add_bench_arguments(parser):
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default=thresholds.TYPICAL, help="a corner of signoff/slices.toml")
    parser.add_argument("--signoff", action="store_true",
                        help="run as sign-off's command bench, on the corner and netlist of SIGNOFF_*")


def print_benches(args, bench_module, measure):
    if args.signoff and len(args.cells) != 1:
        raise AnpitchError("a sign-off bench measures one cell")
    for cell in args.cells:
        if args.signoff:
            bench, folder = bench_module.bench_from_signoff(cell)
        else:
            bench, folder = bench_module.bench_from_build(cell, args.corner)
        lines = measure(bench, folder)
        if len(args.cells) > 1:
            lines = [f"{cell}: {line}" for line in lines]
        print("\n".join(lines), flush=True)
    return 0


def slice_qa(args):
    if (args.gds or args.report) and len(args.cells) != 1:
        raise AnpitchError("--gds and --report name the files of one cell")
    failures = []
    for cell in args.cells:
        try:
            path = qa.check(cell, args.gds, args.report, args.root.resolve())
        except AnpitchError as error:
            failures.append(str(error))
            continue
        print(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    for failure in failures:
        print(f"anpitch: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


def commit_name():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=60)
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        raise AnpitchError("git cannot name the commit of the run")
    if head.returncode != 0 or not head.stdout.strip():
        raise AnpitchError("git cannot name the commit of the run")
    name = head.stdout.strip()
    if changes.returncode == 0 and changes.stdout.strip():
        name += " with uncommitted changes"
    return name


def corner_report(config, run=None, out=None):
    run = Path(run) if run else ROOT / "build" / "signoff" / Path(config).stem
    out = Path(out) if out else ROOT / "doc" / "corners.rst"
    today = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    text = report.render(run, config, commit_name(), today)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anpitch")
    parser.add_argument("--root", type=Path, default=ROOT, help="folder that holds cells/ and build/")
    commands = parser.add_subparsers(dest="command", required=True)
    planning = commands.add_parser("plan")
    planning.add_argument("cell")
    planning.add_argument("--rules", type=Path, help="rule table in place of rules/sg13g2_rules.toml")
    for name in ("draw", "lef"):
        commands.add_parser(name).add_argument("cell")
    timing = commands.add_parser("characterise")
    timing.add_argument("cells", nargs="+")
    timing.add_argument("--corner", action="append", help="a corner of signoff/slices.toml (default: all)")
    timing.add_argument("--out", type=Path, help="folder for the Liberty files (default build/views/lib)")
    timing.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core)")
    model = commands.add_parser("verilog")
    model.add_argument("cells", nargs="+")
    model.add_argument("--out", type=Path, help="Verilog file (default build/views/verilog/anp_slices.v)")
    levels = commands.add_parser("thresholds")
    add_bench_arguments(levels)
    levels.add_argument("--bounce", action="store_true", help="the stepped run with the aggressor currents on")
    levels.add_argument("--windows", action="store_true",
                        help="write the typical thresholds that centre the windows of the other corners")
    for name, (_, text) in PLAIN_BENCHES.items():
        add_bench_arguments(commands.add_parser(name, help=text))
    checks = commands.add_parser("qa")
    checks.add_argument("cells", nargs="+")
    checks.add_argument("--gds", type=Path, help="layout in place of build/gds/CELL.gds")
    checks.add_argument("--report", type=Path, help="report in place of build/qa/CELL.lyrdb")
    summary = commands.add_parser("report")
    summary.add_argument("config", type=Path, help="sign-off configuration, such as signoff/slices_pvt.toml")
    summary.add_argument("--run", type=Path, help="run folder (default build/signoff/<config stem>)")
    summary.add_argument("--out", type=Path, help="report file (default doc/corners.rst)")
    listing = commands.add_parser("corners", help="print the corner names of a sign-off configuration")
    listing.add_argument("config", type=Path, nargs="?", default=ROOT / characterise.CONFIG,
                         help=f"sign-off configuration (default {characterise.CONFIG})")
    args = parser.parse_args(argv)
    try:
        if args.command == "corners":
            print(" ".join(corner.name for corner in configuration.read_corners(args.config)))
            return 0
        if args.command == "thresholds":
            return threshold_figures(args)
        if args.command in PLAIN_BENCHES:
            module = PLAIN_BENCHES[args.command][0]
            return print_benches(args, module, module.measure)
        if args.command == "qa":
            return slice_qa(args)
        if args.command == "plan":
            table = RuleTable.load(args.rules) if args.rules else None
            path = plan(args.cell, args.root.resolve(), table)
        elif args.command == "draw":
            path = draw(args.cell)
        elif args.command == "characterise":
            for corner, path, runs, seconds in characterise.write(args.cells, args.corner, out_folder=args.out,
                                                                  workers=args.workers):
                print(f"characterise {corner}: {runs} ngspice runs for {' '.join(args.cells)}, {seconds:.1f} s")
            path = path.parent
        elif args.command == "verilog":
            path = timing_models(args.cells, args.out)
        elif args.command == "report":
            path = corner_report(args.config, args.run, args.out)
        else:
            path = lef.write(args.cell)
    except AnpitchError as error:
        print(f"anpitch: error: {error}", file=sys.stderr)
        return 1
    print(Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path)
    return 0
