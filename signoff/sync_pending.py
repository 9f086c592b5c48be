"""New locked rows into the pending list."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOCKED = ROOT.parent / "shared" / "lock" / "signoff" / "pending"
SNAPSHOT = ROOT / "signoff" / "pending.locked"
PENDING = ROOT / "signoff" / "pending"
GENERATOR = "# written by signoff/sync_pending.py: the locked pending list as last merged"
SEPARATOR = re.compile(r"\t| {2,}")


class PendingError(Exception):
    pass


def read_rows(path):
    """Return {key: (reason, line)} of the rows of one list, in file order."""
    if not path.is_file():
        raise PendingError(f"{path}: no such file")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, *reason = SEPARATOR.split(text, maxsplit=1)
        where = f"{path}:{number}"
        if " " in key:
            raise PendingError(f"{where}: the key {key!r} holds a space (two spaces or a tab go before the reason)")
        if not reason:
            raise PendingError(f"{where}: the row {key} has no reason")
        if ":" not in key:
            raise PendingError(f"{where}: the key {key!r} is not of the form NAME:CHECK[:ITEM]")
        if key in rows:
            raise PendingError(f"{where}: the row {key} is listed twice")
        rows[key] = (reason[0], text)
    return rows


def write(path, text):
    """Replace a file through a temporary file, so a failed write leaves it whole."""
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def snapshot_text(locked):
    return GENERATOR + "\n" + "".join(line + "\n" for _, line in locked.values())


def sync(locked_path, snapshot_path, pending_path):
    """Append the rows new since the snapshot, then rewrite the snapshot."""
    locked = read_rows(locked_path)
    if not snapshot_path.is_file():
        raise PendingError(f"{snapshot_path}: no snapshot of the locked list; write it with --init "
                           f"once {pending_path.name} holds or has handled every locked row")
    snapshot = read_rows(snapshot_path)
    pending = read_rows(pending_path)
    pending_text = pending_path.read_text()

    # compare the locked list with the snapshot
    added = []
    for key, (reason, line) in locked.items():
        if key in snapshot:
            if reason != snapshot[key][0]:
                print(f"lock: the locked reason of {key} changed, {pending_path.name} keeps its own", flush=True)
        elif key in pending:
            print(f"lock: {key} is new on the locked list and already in {pending_path.name}", flush=True)
        else:
            added.append(line)
            print(f"lock: added {key}", flush=True)
    for key in snapshot:
        if key not in locked:
            print(f"lock: the locked list no longer has {key}", flush=True)

    # append the new rows, then record the locked list
    if added:
        if pending_text and not pending_text.endswith("\n"):
            pending_text += "\n"
        write(pending_path, pending_text + "".join(line + "\n" for line in added))
    write(snapshot_path, snapshot_text(locked))
    print(f"lock: {len(added)} new rows in {pending_path.name}, {len(locked)} locked rows in {snapshot_path.name}",
          flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--locked", type=Path, default=LOCKED, help="the locked pending list")
    parser.add_argument("--snapshot", type=Path, default=SNAPSHOT, help="the locked list as last merged")
    parser.add_argument("--pending", type=Path, default=PENDING, help="the project's pending list")
    parser.add_argument("--init", action="store_true",
                        help="write the snapshot from the locked list and leave the pending list alone")
    args = parser.parse_args(argv)
    try:
        if args.init:
            locked = read_rows(args.locked)
            write(args.snapshot, snapshot_text(locked))
            print(f"lock: {len(locked)} locked rows in {args.snapshot.name}", flush=True)
        else:
            sync(args.locked, args.snapshot, args.pending)
    except (PendingError, OSError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
