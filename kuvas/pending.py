# ------------------------------------------------------------------------------
# pending.py    Accuracy gates may never wait on the pending list
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from kuvas import KuvasError

# Checks whose items are accuracy figures: signoff's delays, slews and kit median
# under any configuration name, and the project's own gates by step and check:
# timed decoder paths, the start check and the moment tables against Monte Carlo
ACCURACY = ("arcs", "reference")
GATES    = ("decoder:path", "edge:start", "sigma:check")
ROW      = re.compile(r"^(\S+)\s+(\S.*)$")


def rows(text, source="signoff/pending"):
    """[(key, reason)] of a pending list; a row without a reason is refused."""
    found = []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match or match.group(1).count(":") < 1:
            raise KuvasError(f"{source}:{number}: {line.strip()[:80]!r} is no 'KEY reason' row")
        found.append((match.group(1), match.group(2)))
    return found


def present_keys(text):
    """[(key, item pattern)] of the liberty present rows, for example AOI22*/tt_aged/present."""
    return [(key, key.split(":", 2)[2]) for key, _ in rows(text)
            if key.count(":") == 2 and key.split(":")[1] == "liberty" and key.endswith("/present")]


def accuracy_rows(found):
    """Rows whose key names an accuracy check, under any configuration or step name."""
    return [(key, reason) for key, reason in found
            if key.split(":")[1] in ACCURACY or ":".join(key.split(":")[:2]) in GATES]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "signoff/pending")
    try:
        found = rows(path.read_text(), str(path))
    except OSError as error:
        print(f"pending: {path} can't be read: {error}", file=sys.stderr)
        return 1
    except KuvasError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    wrong = accuracy_rows(found)
    for key, reason in wrong:
        print(f"pending: accuracy item {key} may not stand on the list ({reason})", file=sys.stderr)
    print(f"pending: {len(found)} rows, {len(wrong)} of them accuracy items")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
