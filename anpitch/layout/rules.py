import math
import tomllib
from decimal import Decimal
from pathlib import Path

from anpitch import ROOT
from anpitch.errors import AnpitchError

DEFAULT_PATH = ROOT / "rules" / "sg13g2_rules.toml"

# float noise allowed above a grid point, in grid steps
SNAP_TOLERANCE = 1e-6


def shown_path(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def read_toml(path, what):
    shown = shown_path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise AnpitchError(f"{what} not found: {shown}") from None
    except OSError as error:
        raise AnpitchError(f"cannot read {what} {shown}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise AnpitchError(f"{what} {shown} is not valid TOML: {error}") from None


def snap_up(value, grid):
    """Round up to a multiple of grid, but keep a value that is on the grid up to float noise."""
    if not grid > 0:
        raise AnpitchError(f"grid must be positive, not {grid!r}")
    steps = value / grid
    count = round(steps)
    if abs(steps - count) > SNAP_TOLERANCE:
        count = math.ceil(steps)

    # multiply in decimal so 61 * 0.005 gives 0.305, not 0.30500000000000005
    return float(Decimal(repr(float(grid))) * count)


class RuleTable:
    def __init__(self, values, path):
        self.values = dict(values)
        self.path = Path(path)

    @classmethod
    def load(cls, path=None):
        path = Path(path) if path is not None else DEFAULT_PATH
        rules = read_toml(path, "rule table").get("rules")
        if not isinstance(rules, dict):
            raise AnpitchError(f"rule table {shown_path(path)} has no [rules] table")
        return cls(rules, path)

    def __getitem__(self, name):
        if name not in self.values:
            raise AnpitchError(
                f"rule {name!r} is not in the rule table ({shown_path(self.path)})")
        value = self.values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise AnpitchError(
                f"rule {name!r} has no numeric value in the rule table "
                f"({shown_path(self.path)}): {value!r}")
        return float(value)

    @property
    def grid(self):
        return self["grid"]
