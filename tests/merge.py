import re
from pathlib import Path

DEFAULT = Path(__file__).parents[1] / "specs" / "cdc.toml"
HEADER = re.compile(r"^\s*\[\[?(\w+)\]\]?")


def tables(text):
    pieces, name, lines = [], None, []
    for line in text.splitlines(keepends=True):
        header = HEADER.match(line)
        if header:
            pieces.append((name, "".join(lines)))
            name, lines = header.group(1), []
        lines.append(line)
    pieces.append((name, "".join(lines)))
    return pieces


def write_spec(folder, name, text, drop=()):
    # A case holds only the tables it changes, and each of them replaces the default table of that name
    replaced = {table for table, _ in tables(text) if table} | set(drop)
    kept = [piece for table, piece in tables(DEFAULT.read_text()) if table not in replaced]
    path = folder / name
    path.write_text("".join(kept) + "\n" + text)
    return path
