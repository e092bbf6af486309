"""The generators' shared ending: write their files, or with --check write nothing and fail when a
committed file is missing or differs from what the generator would write (make check-generated)."""

import argparse
import sys


def write_or_check(generator, description, files, argv=None):
    """files: a callable returning {path: text}.  generator: its path, named in the failure."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--check", action="store_true",
                    help="write nothing; fail if a committed file differs from what this writes")
    args = ap.parse_args(argv)
    out = files()
    if args.check:
        stale = [str(p) for p, text in out.items() if not p.exists() or p.read_text() != text]
        if stale:
            sys.exit(f"out of date (run python3 {generator}): " + ", ".join(stale))
        return
    for path, text in out.items():
        path.write_text(text)
        print(f"wrote {path}")
