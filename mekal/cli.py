# ============================================================================
# cli.py : the mekal command
# ============================================================================

import argparse
import os
import sys

from mekal import sweep
from mekal.canvas import ShortError
from mekal.netlist import write_text
from mekal.primitives.current_mirror import PATTERNS
from mekal.tech import RuleError
from mekal.verify.check import CHECKS, check_cell, flags_of
from mekal.verify.ring import RingCheckError, check_ring


def build(path, out, refused=None):
    """Write every GDS and netlist of a sweep; nothing is written on an error.

    Given a list as refused, a record that its check or its drawing refuses
    is left out and its (name, message) pair appended there, and the other
    records are written.
    """
    records = sweep.load(path, refused)
    views = []
    for kind, record in records:
        module = sweep.KINDS[kind][1]
        try:
            canvas = module.generate(record)
        except (RuleError, ShortError) as error:
            if refused is None:
                raise sweep.SweepError(f"{path}: record {record.name}: {error}") from None
            refused.append((record.name, str(error)))
            continue
        views.append((record.name, canvas, module.netlist(record)))
    for name, canvas, text in views:
        if canvas is not None:
            canvas.write(os.path.join(out, "gds", f"{name}.gds"))
        write_text(os.path.join(out, "spice", f"{name}.spice"), text)
    return [name for name, _, _ in views]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mekal", description="analog layout primitives for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write every GDS and netlist of a sweep file")
    command.add_argument("sweep")
    command.add_argument("--out", default="build")
    command.add_argument("--keep-going", action="store_true",
                         help="write the records that draw and name each refused one")
    command = commands.add_parser("list", help="print the record names of a sweep file")
    command.add_argument("sweep")
    command.add_argument("--kind", help="only the records of this generator")
    command.add_argument("--checks", action="store_true",
                         help="print each record that mekal check judges, with its flags")
    command = commands.add_parser("ring-check", help="check the guard ring of a ring cell in a GDS file")
    command.add_argument("gds")
    command.add_argument("cell")
    checker = commands.add_parser("check", help="check the centroids and the guard ring "
                                                "of a cell in a GDS file")
    checker.add_argument("gds")
    checker.add_argument("cell")
    checker.add_argument("--pair", action="store_true",
                         help="INP and INN gate centroids on the pair's axis")
    checker.add_argument("--caps", action="store_true",
                         help="every TOP group's unit centroid on the array's centre")
    checker.add_argument("--mirror", nargs="?", const="centroid", choices=PATTERNS,
                         metavar="PATTERN",
                         help="input and output gate centroids where PATTERN (centroid, "
                              "the default, or interdigitated) puts them")
    checker.add_argument("--ring", action="store_true",
                         help="a closed guard ring around every device")
    arguments = parser.parse_args(argv)
    if arguments.command == "check":
        wanted = [name for name in CHECKS if getattr(arguments, name)]
        if not wanted:
            checker.error("name at least one check: --pair, --caps, --mirror or --ring")

    try:
        if arguments.command == "build":
            refused = [] if arguments.keep_going else None
            names = build(arguments.sweep, arguments.out, refused)
            for name, message in refused or []:
                print(f"mekal: refused record {name}: {message}")
            print(f"mekal: wrote {len(names)} cells of {arguments.sweep} to {arguments.out}")
        elif arguments.command == "ring-check":
            failures = check_ring(arguments.gds, arguments.cell)
            for failure in failures:
                print(f"ring-check {arguments.cell}: {failure}")
            if failures:
                return 1
            print(f"ring-check {arguments.cell}: pass")
        elif arguments.command == "check":
            failures, notes = check_cell(arguments.gds, arguments.cell, wanted,
                                         arguments.mirror or "centroid")
            for failure in failures:
                print(f"check {arguments.cell}: {failure}")
            if failures:
                return 1
            print(f"check {arguments.cell}: pass; {'; '.join(notes)}")
        elif arguments.checks:
            for kind, record in sweep.load(arguments.sweep):
                flags = flags_of(kind, record)
                if arguments.kind in (None, kind) and flags:
                    print(record.name, " ".join(flags))
        else:
            for kind, record in sweep.load(arguments.sweep):
                if arguments.kind in (None, kind):
                    print(record.name)
    except sweep.SweepError as error:
        print(f"mekal: {error}", file=sys.stderr)
        return 1
    except RingCheckError as error:
        if arguments.command == "check":
            print(f"check {arguments.cell}: {error}", file=sys.stderr)
        else:
            print(f"mekal: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
