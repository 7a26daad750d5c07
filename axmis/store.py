"""Stored results"""

import gzip
import hashlib
import json
import os
import zlib
from pathlib import Path


class StoreError(Exception):
    pass


def checksum(data):
    text = json.dumps(data, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def write(path, data):
    """Write data with its checksum through a temporary file, so a reader never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + f".{os.getpid()}.tmp")
    text = json.dumps({"checksum": checksum(data), "data": data}).encode()
    temporary.write_bytes(gzip.compress(text, compresslevel=6, mtime=0) if path.suffix == ".gz" else text)
    temporary.replace(path)


def read(path):
    """The data of a stored result, or StoreError naming the file and what is wrong with it."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise StoreError(f"{path}: missing") from None
    except OSError as error:
        raise StoreError(f"{path}: cannot read ({error.strerror})") from None
    if not raw.strip():
        raise StoreError(f"{path}: empty")
    if path.suffix == ".gz":
        try:
            raw = gzip.decompress(raw)
        except (OSError, EOFError, zlib.error) as error:
            raise StoreError(f"{path}: not a whole gzip file ({error})") from None
    try:
        stored = json.loads(raw.decode())
    except UnicodeDecodeError:
        raise StoreError(f"{path}: not UTF-8 text") from None
    except json.JSONDecodeError as error:
        raise StoreError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(stored, dict) or set(stored) != {"checksum", "data"}:
        raise StoreError(f"{path}: not a stored result (no checksum and data)")
    if stored["checksum"] != checksum(stored["data"]):
        raise StoreError(f"{path}: checksum fails, the file was changed after it was written")
    return stored["data"]


def load(path, what, command):
    """A stage's result, or a StoreError that names the file and the command that makes it."""
    path = Path(path)
    if not path.exists():
        raise StoreError(f"{path}: no {what}, run '{command}' first")
    try:
        return read(path)
    except StoreError as error:
        raise StoreError(f"{error}; run '{command}' again to remake it") from None


def remove(path):
    """Remove a stored result so that no later stage takes it for its own."""
    Path(path).unlink(missing_ok=True)
