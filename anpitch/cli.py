import argparse
import subprocess
import sys
from pathlib import Path

from anpitch import ROOT, lef, planner
from anpitch.errors import AnpitchError


def plan(cell):
    stale = [ROOT / "build" / "plan" / f"{cell}.json", ROOT / "build" / "gds" / f"{cell}.gds"]
    for path in stale:
        path.unlink(missing_ok=True)
    return planner.write(cell)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anpitch")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("plan", "draw", "lef"):
        commands.add_parser(name).add_argument("cell")
    args = parser.parse_args(argv)
    try:
        if args.command == "plan":
            path = plan(args.cell)
        elif args.command == "draw":
            path = draw(args.cell)
        else:
            path = lef.write(args.cell)
    except AnpitchError as error:
        print(f"anpitch: error: {error}", file=sys.stderr)
        return 1
    print(Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path)
    return 0
