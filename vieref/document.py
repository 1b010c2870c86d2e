import datetime
import fnmatch
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

GENERATED = ("doc/corners.md", "doc/mismatch.md", "doc/datasheet.md", "doc/datasheet_*.png")


class DocumentError(Exception):
    """A generated document cannot be updated, or its run cannot be named."""


@dataclass(frozen=True)
class Run:
    command: str
    commit: str
    clean: bool
    started: datetime.datetime
    seconds: float
    cores: int

    def text(self):
        state = "" if self.clean else " with uncommitted changes"
        minutes = self.seconds / 60
        return (f"`{self.command}` on commit {self.commit}{state}, started {self.started:%Y-%m-%d %H:%M} UTC, "
                f"took {minutes:.1f} min on {self.cores} cores")


def commit(root="."):
    """(short hash, clean) of the work tree. The generated documents themselves do not count as changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DocumentError(f"cannot name the commit: {error}") from None
    if not head:
        raise DocumentError("git gave no commit")
    changed = [line[3:] for line in status.splitlines()
               if not any(fnmatch.fnmatchcase(line[3:], pattern) for pattern in GENERATED)]
    return head, not changed


def now():
    return datetime.datetime.now(datetime.timezone.utc)


# SECTIONS

def _markers(name):
    return f"<!-- section {name}: start -->", f"<!-- section {name}: end -->"


def replace_section(text, name, body):
    """Put body between the section's markers, leaving the rest of text as it was."""
    start, end = _markers(name)
    pattern = re.compile(rf"{re.escape(start)}\n.*?{re.escape(end)}\n", re.DOTALL)
    found = pattern.findall(text)
    if len(found) != 1 or text.count(start) != 1 or text.count(end) != 1:
        raise DocumentError(f"the section {name} is not marked exactly once")
    return pattern.sub(lambda _: f"{start}\n{body.rstrip()}\n{end}\n", text)


def skeleton(title, preface, names, placeholder):
    parts = [f"# {title}", "", preface.rstrip(), ""]
    for name in names:
        start, end = _markers(name)
        parts += [start, placeholder, end, ""]
    return "\n".join(parts)


def update(path, name, body, title, preface, names, placeholder):
    """Rewrite one section of a document that several targets share, creating it if absent."""
    path = Path(path)
    text = path.read_text() if path.exists() else skeleton(title, preface, names, placeholder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(replace_section(text, name, body))


# TABLES

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        if len(row) != len(header):
            raise DocumentError(f"a table row has {len(row)} cells for {len(header)} columns")
        lines.append("| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |")
    return "\n".join(lines)
