import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class ConfigError(Exception):
    """A configuration cannot be read, or lacks a corner, bench or row that a table needs."""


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


# The bounds of a row are left to signoff, so a row is read only for its name, figure and labels.
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    corners: tuple = ()
    samples: int = 0
    stretch: bool = False
    source: str = ""

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def from_specification(self):
        return self.source.endswith(".limits.toml")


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
    corners = entry.get("corners", [])
    if not isinstance(name, str) or not isinstance(figure, str):
        raise ConfigError(f"{source}: a [[spec]] row lacks its name or figure")
    if not isinstance(corners, list) or not all(isinstance(corner, str) for corner in corners):
        raise ConfigError(f"{source}: row {name} has corners that are not a list of names")
    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int):
        raise ConfigError(f"{source}: row {name} has samples = {samples!r}")
    return Row(name, figure, str(entry.get("unit", "")), str(entry.get("about", "")), tuple(corners), samples,
               bool(entry.get("stretch", False)), source)
