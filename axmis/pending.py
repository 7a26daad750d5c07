"""Pending list check"""

import fnmatch
import re
import sys
import tomllib
from pathlib import Path

LIST = Path("signoff") / "pending"
ROW = re.compile(r"^(\S+)\s+(\S.*)$")
KEY = re.compile(r"^(brief|miss):[\w./*+-]+$|^[\w*-]+:[\w*-]+(:[\w./*+-]+)?$")


class PendingError(Exception):
    pass


def read_rows(path):
    """Rows of a pending list as (key, reason); blank lines and # comments are skipped."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match or not KEY.match(match.group(1)):
            raise PendingError(f"{path}:{number}: not a row 'KEY  reason': {line.strip()[:60]}")
        key, reason = match.groups()
        if len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: {key} needs a reason of three words or more")
        rows.append((key, reason))
    return rows


def replace_rows(path, pattern, rows):
    """Replace the rows whose key matches pattern with rows, keeping every other line as it is.

    Returns True where the file changed.
    """
    path = Path(path)
    read_rows(path)
    old = path.read_text()
    kept = [line for line in old.splitlines()
            if not (line.strip() and not line.lstrip().startswith("#") and re.match(pattern, line.split()[0]))]
    width = max([len(key) for key, _ in rows] + [30])
    text = "\n".join(kept + [f"{key:{width}s} {reason}" for key, reason in rows]) + "\n"
    if text == old:
        return False
    path.write_text(text)
    read_rows(path)
    return True


def accuracy_items(limits_path):
    """Names of the binding spec rows and of the goals, which must never be pending."""
    path = Path(limits_path)
    if not path.is_file():
        raise PendingError(f"{path}: no limits file")
    data = tomllib.loads(path.read_text())
    items = [("spec", row["name"]) for row in data.get("spec", []) if not row.get("stretch")]
    items += [("goals", goal["figure"]) for goal in data.get("goal", [])]
    return items


def covered(rows, items, name):
    """Pending rows that cover an accuracy row or goal of configuration name."""
    found = []
    for key, _ in rows:
        parts = key.split(":")
        if parts[0] in ("brief", "miss") or not fnmatch.fnmatch(name, parts[0]):
            continue
        check = parts[1]
        item = parts[2] if len(parts) > 2 else "*"
        for kind, label in items:
            if fnmatch.fnmatch(kind, check) and fnmatch.fnmatch(label, item):
                found.append((key, f"{kind}:{label}"))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m axmis.pending PENDING LIMITS", file=sys.stderr)
        return 2
    pending, limits = argv
    try:
        rows = read_rows(pending)
        hits = covered(rows, accuracy_items(limits), Path(limits).name.split(".")[0])
    except (PendingError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    for key, item in hits:
        print(f"pending: {key} covers the accuracy item {item}, which must never be pending", file=sys.stderr)
    if hits:
        return 1
    print(f"pending: {len(rows)} rows, none covers an accuracy row or goal")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
