# ------------------------------------------------------------------------------
# merge.py    Merge cell Liberty files into one library
# ------------------------------------------------------------------------------

import json
import re
from pathlib import Path

from kuvas import KuvasError, liberty

MAX_TRANSITION = re.compile(r"^  default_max_transition : (\S+);$")
COMMENT        = re.compile(r'^  comment : "(.*?)(; moment tables: (.*))?";$')
TIMING         = re.compile(r"(?ms)^      timing \(\) \{\n.*?^      \}\n")


def missing_tables(text):
    """Tables absent from any timing group of a written cell file, so that no half cell is merged."""
    missing = []
    groups = TIMING.findall(text)
    if not groups:
        return ["every timing group"]
    comment = next((COMMENT.match(line) for line in text.split("\n") if COMMENT.match(line)), None)
    moments = bool(comment and comment.group(3) and comment.group(3).startswith(liberty.DRAWN))
    for group in groups:
        related = re.search(r'related_pin : "(\S+)"', group)
        for table in liberty.TABLES:
            names = [table] + ([f"{prefix}_{table}" for prefix, _ in liberty.MOMENTS] if moments else [])
            for name in names:
                if not re.search(rf"^        {name} \(", group, re.M):
                    missing.append(f"{name} of {related.group(1) if related else 'an arc'}")
    return missing


def moment_comment(phrases):
    """The library's phrase on moment tables from each cell's ({cell: phrase}), None where no
    cell file has one."""
    if not phrases:
        return None
    grouped = {}
    for cell, phrase in phrases.items():
        grouped.setdefault(phrase, []).append(cell)
    if len(grouped) == 1:
        return next(iter(grouped))
    return "; ".join(f"{phrase} for {', '.join(cells)}" for phrase, cells in grouped.items())


def merge(sources, name, target, profile_hash=None):
    """Write one library of the given cell files. Returns the cells written. The cells' phrases
    on moment tables are gathered into the library comment."""
    head, templates, cells, phrases = None, {}, {}, {}
    longest = 0.0
    for source in sources:
        text = Path(source).read_text()
        lines, found_templates, found_cells = liberty.split(text, source)
        if profile_hash is not None and f"sha256 {profile_hash[:12]}" not in liberty.library_comment(text):
            raise KuvasError(f"{source} was not built with the selected profile (sha256 {profile_hash[:12]})")
        kept = []
        for line in lines:
            match, comment = MAX_TRANSITION.match(line), COMMENT.match(line)
            if match:
                longest = max(longest, float(match.group(1)))
            elif comment and comment.group(2):
                kept.append(f'  comment : "{comment.group(1)}";')
                for cell in found_cells:
                    phrases[cell] = comment.group(3)
            else:
                kept.append(re.sub(r"^library \(\S+\) \{$", f"library ({name}) {{", line))
        if head is None:
            head = kept
        elif kept != head:
            different = next(a for a, b in zip(kept + [""], head + [""]) if a != b)
            raise KuvasError(f"header of {source} differs from the other cells at: {different.strip()!r}")
        for key, block in found_templates.items():
            if templates.setdefault(key, block) != block:
                raise KuvasError(f"template {key} of {source} differs from the other cells'")
        for key, block in found_cells.items():
            if key in cells:
                raise KuvasError(f"cell {key} appears twice")
            cells[key] = block
    if head is None:
        raise KuvasError(f"no cell file for {name}")
    phrase = moment_comment(phrases)
    if phrase is not None:
        if len(phrases) != len(cells):
            raise KuvasError(f"some cell files of {name} say nothing of moment tables")
        head = [re.sub(r'";$', f'; moment tables: {phrase}";', line) if COMMENT.match(line) else line for line in head]
    lines = head + [f"  default_max_transition : {liberty.number(longest)};"]
    text = "\n".join(lines) + "\n" + "".join(templates.values()) + "".join(cells.values()) + "}\n"
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(target)
    return list(cells)


def add_arguments(parser):
    parser.add_argument("--corner", required=True)
    parser.add_argument("--flavour", required=True)
    parser.add_argument("--cells", nargs="+", required=True, help="full cell names of this flavour")
    parser.add_argument("--from", dest="source", default="build/cells")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--stamp", default=None, help="profile stamp the aged cells must match")


def command(args):
    folder = Path(args.source) / args.corner
    present, left_out = [], []
    for cell in args.cells:
        source, status = folder / f"{cell}.lib", folder / f"{cell}.status.json"
        if not status.is_file():
            raise KuvasError(f"{cell} at {args.corner} was never characterised ({status} is missing)")
        record = json.loads(status.read_text())
        if record["ok"] and source.is_file():
            missing = missing_tables(source.read_text())
            if missing:
                left_out.append((cell, "its file lacks " + ", ".join(missing)))
            else:
                present.append(source)
        else:
            left_out.append((cell, "; ".join(record["failures"]) or "no Liberty file"))
    profile_hash = None
    if args.stamp:
        from kuvas.netlist import read_stamp
        profile_hash = read_stamp(args.stamp)["sha256"]
    name = liberty.library_name(args.flavour, args.corner)
    target = Path(args.out) / args.corner / f"{name}.lib"
    for cell, reason in left_out:
        print(f"kuvas merge: {cell} left out of {name}: {reason}")
    if not present:
        target.unlink(missing_ok=True)
        raise KuvasError(f"every cell of {name} failed, so no library is written")
    merge(present, name, target, profile_hash)
    return 0
