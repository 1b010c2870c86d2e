import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONDITIONS = ("vdd", "temp")
CLOSE = 1e-6  # V or C, for conditions written in different forms (1.8 and 1.80)


class ConfigError(Exception):
    """A configuration cannot be read, or holds a row that the tables cannot place."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"
    source: str = ""

    @property
    def passives(self):
        return self.res if self.res == self.cap else f"res {self.res}, cap {self.cap}"

    def at(self, vdd=None, temp=None):
        """This corner with its supply or temperature changed, as signoff's --at does."""
        return Corner(self.name, self.process, self.vdd if vdd is None else float(vdd),
                      self.temp if temp is None else float(temp), self.res, self.cap, self.source)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    corners: tuple = ()
    at: tuple = ()  # (condition, (low, high)); a listed condition holds over the span of its values
    samples: int = 0
    stretch: bool = False
    source: str = ""

    @property
    def limited(self):
        return self.minimum is not None or self.maximum is not None

    @property
    def from_specification(self):
        return self.source.endswith(".limits.toml")

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}{unit}"
        return "no limit"

    def met(self, value):
        if not math.isfinite(value):
            return False
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))


@dataclass
class Config:
    path: Path
    corners: dict
    rows: list
    benches: dict

    def rows_of(self, figure):
        return [row for row in self.rows if row.figure == figure]

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise ConfigError(f"{self.path}: no [[spec]] row {name!r}")


# READING

def load(path, root="."):
    """Corners, rows and benches of a signoff configuration and every file it includes.

    Include paths are taken from root, as signoff takes them from the project's root.
    """
    root = Path(root)
    entries = {"corner": [], "spec": [], "bench": []}
    _read(root, Path(path), entries, [])

    corners = {}
    for source, entry in entries["corner"]:
        corner = _corner(source, entry)
        earlier = corners.get(corner.name)
        if earlier is None:
            corners[corner.name] = corner
        elif (earlier.process, earlier.vdd, earlier.temp, earlier.res, earlier.cap) != \
                (corner.process, corner.vdd, corner.temp, corner.res, corner.cap):
            raise ConfigError(f"{source}: corner {corner.name} differs from the one in {earlier.source}")

    rows = [_row(source, entry) for source, entry in entries["spec"]]
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise ConfigError(f"{path}: a [[spec]] row name is used twice")

    benches = {}
    for source, entry in entries["bench"]:
        name = entry.get("name")
        if not isinstance(name, str) or name in benches:
            raise ConfigError(f"{source}: [[bench]] without a name of its own")
        benches[name] = dict(entry)
    return Config(Path(path), corners, rows, benches)


def _read(root, path, entries, seen):
    if path in seen:
        return
    seen.append(path)
    try:
        data = tomllib.loads((root / path).read_text())
    except OSError as error:
        raise ConfigError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None

    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        _read(root, Path(other), entries, seen)
    for key in entries:
        tables = data.get(key, [])
        if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
            raise ConfigError(f"{path}: {key} is not an array of tables")
        entries[key] += [(str(path), table) for table in tables]


def _number(source, label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfigError(f"{source}: {label} = {value!r} is not a number")
    return float(value)


def _corner(source, entry):
    try:
        name, process = str(entry["name"]), str(entry["process"])
        vdd, temp = entry["vdd"], entry["temp"]
    except KeyError as error:
        raise ConfigError(f"{source}: a [[corner]] lacks {error.args[0]}") from None
    return Corner(name, process, _number(source, f"corner {name} vdd", vdd), _number(source, f"corner {name} temp", temp),
                  str(entry.get("res", "typical")), str(entry.get("cap", "typical")), source)


def _row(source, entry):
    name = entry.get("name")
    figure = entry.get("figure", "")
    if not isinstance(name, str) or not isinstance(figure, str):
        raise ConfigError(f"{source}: a [[spec]] row lacks its name or figure")
    bounds = {key: _number(source, f"row {name} {key}", entry[key]) for key in ("min", "max") if key in entry}

    at = []
    for condition, values in sorted(entry.get("at", {}).items()):
        values = values if isinstance(values, list) else [values]
        if condition in CONDITIONS:
            numbers = [_number(source, f"row {name} at.{condition}", value) for value in values]
            if not numbers:
                raise ConfigError(f"{source}: row {name} has an empty at.{condition}")
            at.append((condition, (min(numbers), max(numbers))))
        else:
            at.append((condition, tuple(values)))
    return Row(name, figure, bounds.get("min"), bounds.get("max"), str(entry.get("unit", "")),
               tuple(entry.get("corners", ())), tuple(at), int(entry.get("samples", 0)),
               bool(entry.get("stretch", False)), source)


# WHERE A ROW HOLDS

def _inside(value, span):
    low, high = span
    return low - CLOSE <= value <= high + CLOSE


def _matches(corner, point, spans):
    if (corner.process, corner.res, corner.cap) != (point.process, point.res, point.cap):
        return False
    for condition in CONDITIONS:
        value = getattr(point, condition)
        if condition in spans:
            if not _inside(value, spans[condition]):
                return False
        elif abs(value - getattr(corner, condition)) > CLOSE:
            return False
    return True


def applies(row, point, corners):
    """Whether the row's limit holds at this point of one plain run.

    A row over mismatch samples never holds at a plain run, and a row that names
    corners holds only where the point is one of them.
    """
    if row.samples or not row.limited:
        return False
    unknown = [condition for condition, _ in row.at if condition not in CONDITIONS]
    if unknown:
        raise ConfigError(f"row {row.name} sets at.{unknown[0]}, which a corner table cannot place")
    spans = dict(row.at)
    if row.corners:
        missing = [name for name in row.corners if name not in corners]
        if missing:
            raise ConfigError(f"row {row.name} names corner {missing[0]}, which the configuration lacks")
        return any(_matches(corners[name], point, spans) for name in row.corners)
    return all(_inside(getattr(point, condition), span) for condition, span in spans.items())


def judge(value, rows, point, corners):
    """(row, met) for every row of the figure that holds at the point."""
    return [(row, row.met(value)) for row in rows if applies(row, point, corners)]
