# ============================================================================
# sweep.py : named parameter records from a TOML sweep file
# ============================================================================

import dataclasses
import re
import tomllib

from mekal import tech
from mekal.circuits import CIRCUITS
from mekal.primitives import GENERATORS

# every kind of record that a sweep file may hold
KINDS = {**GENERATORS, **CIRCUITS}


class SweepError(ValueError):
    """A sweep file that is missing, garbled or holds a bad record."""


def line_of(text, name, occurrence=1):
    """Line of the record whose name is given, for messages."""
    pattern = re.compile(r'^[ \t]*name[ \t]*=[ \t]*["\']' + re.escape(str(name)) + r'["\']', re.M)
    matches = list(pattern.finditer(text))
    if not matches:
        return 1
    match = matches[min(occurrence, len(matches)) - 1]
    return text.count("\n", 0, match.start()) + 1


def load(path, refused=None):
    """Records of a sweep file, in file order, as (kind, record) pairs.

    Every record is validated before any is returned, so a bad one stops
    the build before a view is written. Given a list as refused, a record
    that its record check refuses is left out and its (name, message) pair
    appended there instead; a garbled record still stops the load.
    """
    try:
        with open(path, "rb") as stream:
            raw = stream.read()
    except OSError as error:
        raise SweepError(f"{path}:0: can't read the sweep file ({error.strerror})") from None
    text = raw.decode("utf-8", errors="replace")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        found = re.search(r"line (\d+)", str(error))
        line = found.group(1) if found else "0"
        raise SweepError(f"{path}:{line}: not a TOML sweep file ({error})") from None
    if not data:
        raise SweepError(f"{path}:1: the sweep file holds no record")
    records = []
    names = set()
    built = {}
    for kind, entries in data.items():
        if kind not in KINDS:
            line = text_line(text, kind)
            raise SweepError(f"{path}:{line}: '{kind}' is not a generator "
                             f"({', '.join(KINDS)})")
        if not isinstance(entries, list):
            raise SweepError(f"{path}:{text_line(text, kind)}: '{kind}' must be written "
                             f"as [[{kind}]] tables")
        record_class, module = KINDS[kind]
        fields = {f.name for f in dataclasses.fields(record_class) if f.init}
        references = getattr(module, "REFERENCES", {})
        for entry in entries:
            name = entry.get("name")
            line = line_of(text, name, 2 if name in names else 1) if name else text_line(text, kind)
            if not name:
                raise SweepError(f"{path}:{line}: a [[{kind}]] record has no name")
            if name in names:
                raise SweepError(f"{path}:{line}: record name {name} is used twice")
            unknown = sorted(set(entry) - fields)
            if unknown:
                raise SweepError(f"{path}:{line}: record {name}: unknown parameter "
                                 f"{', '.join(unknown)}")
            names.add(name)
            entry = dict(entry)
            for field, wanted in references.items():
                entry[field] = earlier(built, wanted, entry.get(field),
                                       f"{path}:{line}: record {name}: {field}")
            try:
                record = record_class(**entry)
            except tech.RuleError as error:
                if refused is None:
                    raise SweepError(f"{path}:{line}: record {name}: {error}") from None
                refused.append((name, str(error)))
                continue
            except TypeError as error:
                raise SweepError(f"{path}:{line}: record {name}: {error}") from None
            records.append((kind, record))
            built[(kind, name)] = record
    return records


def earlier(built, kind, name, where):
    """The record of a kind that an earlier entry of the file names."""
    if not isinstance(name, str):
        raise SweepError(f"{where}: {name!r} is not the name of a {kind} record")
    if (kind, name) not in built:
        raise SweepError(f"{where}: no {kind} record named {name} stands before it")
    return built[(kind, name)]


def text_line(text, kind):
    match = re.search(r"^[ \t]*\[\[?[ \t]*" + re.escape(kind) + r"[ \t]*\]", text, re.M)
    return text.count("\n", 0, match.start()) + 1 if match else 1
