"""The SG13G2 design-rule values, read from rules/sg13g2_rules.toml.

The table is generated from the kit by rules/read_kit_rules.py; this module
only looks values up.
"""

import math
import tomllib
from decimal import Decimal
from pathlib import Path

from . import ROOT
from .errors import AnpitchError

DEFAULT_PATH = ROOT / "rules" / "sg13g2_rules.toml"

# A length within this many grid steps above a grid point is that grid
# point (float noise such as 0.30000000001), not the next one up.
_SNAP_TOLERANCE = 1e-6


def shown_path(path):
    """A path for messages: relative to ROOT when inside it, else as given."""
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def snap_up(value, grid):
    """Round a length up to the next multiple of grid (never down).

    A value that is a grid multiple up to float noise stays where it is:
    snap_up(0.30000000001, 0.005) == 0.3, snap_up(0.301, 0.005) == 0.305.
    """
    if not grid > 0:
        raise AnpitchError(f"grid must be positive, not {grid!r}")
    steps = value / grid
    nearest = round(steps)
    if abs(steps - nearest) <= _SNAP_TOLERANCE:
        count = nearest
    else:
        count = math.ceil(steps)
    # multiply in decimal so 61 * 0.005 gives 0.305, not 0.30500000000000005
    return float(Decimal(repr(float(grid))) * count)


class RuleTable:
    """Rule values by name: table["Cnt_b"] -> 0.18."""

    def __init__(self, values, path):
        self._values = dict(values)
        self.path = Path(path)

    @classmethod
    def load(cls, path=None):
        path = Path(path) if path is not None else DEFAULT_PATH
        shown = shown_path(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise AnpitchError(f"rule table not found: {shown}") from None
        except OSError as exc:
            raise AnpitchError(f"cannot read rule table {shown}: {exc.strerror}") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
            raise AnpitchError(f"rule table {shown} is not valid TOML: {exc}") from None
        rules = data.get("rules")
        if not isinstance(rules, dict):
            raise AnpitchError(f"rule table {shown} has no [rules] table")
        return cls(rules, path)

    def __contains__(self, name):
        return name in self._values

    def __getitem__(self, name):
        try:
            value = self._values[name]
        except KeyError:
            raise AnpitchError(
                f"rule {name!r} is not in the rule table ({shown_path(self.path)})") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise AnpitchError(
                f"rule {name!r} has no numeric value in the rule table "
                f"({shown_path(self.path)}): {value!r}")
        return float(value)

    @property
    def grid(self):
        """The manufacturing grid (the "grid" rule)."""
        return self["grid"]
