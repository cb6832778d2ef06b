# ------------------------------------------------------------------------------
# kit.py    Kit facts from the ASAP7 Liberty and LEF
# ------------------------------------------------------------------------------

import gzip
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import ArithExpression, EscapedString

from kuvas import KuvasError, logic
from kuvas.library import FLAVOURS, PROCESSES, read_library

KITS         = ("asap7",)
FAMILIES     = ("INVBUF", "SIMPLE", "AO", "OA")
CELL_SUFFIX  = "_ASAP7_75t_"
LIBERTY_GLOB = "asap7sc7p5t_{family}_{vt}_{process}_nldm_*.lib.gz"
LIBERTY_NAME = re.compile(r"^asap7sc7p5t_[A-Z]+_[A-Z]+_[A-Z]+_nldm_(\d{6})\.lib\.gz$")
LEF_NAME     = "asap7sc7p5t_28_{flavour}_1x_220121a.lef"
AREA_LIMIT   = 1e-6
AREA_DIGITS  = 6
FLOAT_SLACK  = 1e-12
MATCH_LIMIT  = 1e-9
HEAD_CHUNK   = 1 << 16

UNIT_KEYS      = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                  "leakage_power_unit")
THRESHOLD_KEYS = tuple(f"{kind}_threshold_pct_{edge}"
                       for kind in ("input", "output", "slew_lower", "slew_upper")
                       for edge in ("fall", "rise"))
NOMINAL_KEYS   = ("nom_process", "nom_temperature", "nom_voltage")
SHARED_KEYS    = (("delay_model",) + UNIT_KEYS + ("capacitive_load_unit",) + THRESHOLD_KEYS
                  + ("slew_derate_from_library",) + NOMINAL_KEYS + ("voltage_map",))
TIMING_SENSES  = ("positive_unate", "negative_unate", "non_unate")

CELL_START = re.compile(r'cell[ \t]*\([ \t]*"?([^\s")]+)"?[ \t]*\)[ \t]*\{')
TOKEN      = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)
COMMENT    = re.compile(r"/\*.*?\*/", re.S)
VALUES     = re.compile(r'\bvalues[ \t]*\((?:\s|\\|,|"[^"\n]*")*\)[ \t]*;')


# ---- kit location ------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name:     str
    pdk:      Path
    platform: Path

    @property
    def liberty_folder(self):
        return self.platform / "lib" / "NLDM"

    @property
    def lef_folder(self):
        return self.platform / "lef"


def find_kit(name="asap7"):
    """Locate kit `name` through $PDK_ROOT and $FLOW_HOME."""
    if name not in KITS:
        raise KuvasError(f"unknown kit {name!r}; the kit step reads {', '.join(KITS)}")
    roots = {}
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        value = os.environ.get(variable)
        if not value:
            raise KuvasError(f"{variable} is not set, so kit {name} cannot be found")
        roots[variable] = Path(value)
    kit = Kit(name, roots["PDK_ROOT"] / name, roots["FLOW_HOME"] / "platforms" / name)
    for folder, variable in ((kit.pdk, "PDK_ROOT"), (kit.platform, "FLOW_HOME"),
                             (kit.liberty_folder, "FLOW_HOME"), (kit.lef_folder, "FLOW_HOME")):
        if not folder.is_dir():
            raise KuvasError(f"missing kit folder {folder} (from ${variable})")
    return kit


# ---- library description -----------------------------------------------------

def default_cells(library):
    """Library cells in every flavour, then the CI sample, without repeats."""
    names = [base + CELL_SUFFIX + flavour
             for base in library["library"]["cells"] for flavour in library["flavours"]]
    names += [base + CELL_SUFFIX + flavour
              for base, flavour in library.get("sample", {}).get("cells", [])]
    return list(dict.fromkeys(names))


def split_cell(name):
    """Base name and flavour of a full cell name such as INVx1_ASAP7_75t_R."""
    base, suffix, flavour = name.rpartition(CELL_SUFFIX)
    if not suffix or not re.fullmatch(r"\w+", base):
        raise KuvasError(f"cell {name}: not a full cell name such as INVx1{CELL_SUFFIX}R, "
                         f"so no kit file was searched")
    if flavour not in FLAVOURS:
        raise KuvasError(f"cell {name}: flavour {flavour!r} is not one of "
                         f"{', '.join(FLAVOURS)}, so no kit file was searched")
    return base, flavour


# ---- Liberty values ----------------------------------------------------------

def choose_liberty(paths):
    """Newest date stamp among dated Liberty files of one family, flavour and process."""
    dated = [(LIBERTY_NAME.match(Path(path).name), Path(path)) for path in paths]
    dated = [(match.group(1), path) for match, path in dated if match]
    if not dated:
        return None
    return max(dated)[1]


def _plain(value):
    if isinstance(value, (EscapedString, ArithExpression)):
        return value.value
    if isinstance(value, list):
        return [_plain(item) for item in value]
    if isinstance(value, (int, float)):
        return value
    return str(value)


def _attribute(group, key, where, required=True):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise KuvasError(f"{where}: {key} is given {len(values)} times")
    if not values:
        if required:
            raise KuvasError(f"{where}: {key} is missing")
        return None
    return _plain(values[0])


def _number(group, key, where):
    value = _attribute(group, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KuvasError(f"{where}: {key} {value!r} is not a number")
    return value


def _single_group(group, kind, where):
    groups = group.get_groups(kind)
    if len(groups) != 1:
        raise KuvasError(f"{where}: expected one {kind} group, found {len(groups)}")
    if len(groups[0].args) != 1:
        raise KuvasError(f"{where}: {kind} group needs exactly one name")
    return groups[0]


def _index(strings, where):
    """Axis values of an index_1 or index_2 attribute, strictly increasing floats."""
    if not isinstance(strings, list) or len(strings) != 1 or not isinstance(strings[0], str):
        raise KuvasError(f"{where}: index must be one quoted list of numbers")
    try:
        axis = [float(item) for item in strings[0].replace("\\\n", "").split(",")]
    except ValueError:
        raise KuvasError(f"{where}: index {strings[0]!r} is not a list of numbers") from None
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise KuvasError(f"{where}: index {strings[0]!r} is not increasing")
    return axis


def _parse(text, where, line):
    """Parse Liberty text whose first line is line `line` of the kit file."""
    # Table values are dropped before parsing, keeping their line breaks so error
    # lines still count true. Nothing reads them, and they are most of the text.
    text = VALUES.sub(lambda match: "\n" * match.group().count("\n"), text)
    try:
        return parse_liberty(text)
    except Exception as error:
        near = line + getattr(error, "line_num", 0)
        cause = getattr(error, "e", error)
        raise KuvasError(f"{where}: Liberty does not parse near line {near}: {cause!r}") from None


# ---- kit reader --------------------------------------------------------------

class KitReader:
    """Header and cell pieces of the kit Liberty and LEF, each file read once."""

    def __init__(self, kit):
        self.kit       = kit
        self.texts     = {}
        self.heads     = {}
        self.starts    = {}
        self.headers   = {}
        self.templates = {}
        self.lefs      = {}
        self.paths     = {}

    # files
    def liberty_path(self, family, flavour, process):
        pattern = LIBERTY_GLOB.format(family=family, vt=FLAVOURS[flavour],
                                      process=PROCESSES[process])
        if pattern not in self.paths:
            path = choose_liberty(self.kit.liberty_folder.glob(pattern))
            if path is None:
                raise KuvasError(f"missing kit Liberty file {self.kit.liberty_folder / pattern}")
            self.paths[pattern] = path
        return self.paths[pattern]

    def text(self, path):
        if path not in self.texts:
            try:
                with gzip.open(path, "rb") as handle:
                    self.texts[path] = handle.read().decode("latin-1")
            except (OSError, EOFError) as error:
                raise KuvasError(f"kit Liberty file {path} cannot be read: {error}") from None
        return self.texts[path]

    def head(self, path):
        """Text before the first cell group, read without decompressing the rest."""
        if path in self.heads:
            return self.heads[path]
        if path in self.texts:
            text = self.texts[path]
            start = self._first_cell(text)
        else:
            text = ""
            start = None
            try:
                with gzip.open(path, "rb") as handle:
                    while start is None:
                        chunk = handle.read(HEAD_CHUNK)
                        if not chunk:
                            break
                        text += chunk.decode("latin-1")
                        start = self._first_cell(text)
            except (OSError, EOFError) as error:
                raise KuvasError(f"kit Liberty file {path} cannot be read: {error}") from None
        if start is None:
            raise KuvasError(f"kit Liberty file {path} holds no cell group")
        self.heads[path] = text[:start]
        return self.heads[path]

    @staticmethod
    def _cell_starts(text):
        return [match for match in CELL_START.finditer(text)
                if match.start() == 0 or text[match.start() - 1] in " \t\n"]

    def _first_cell(self, text):
        starts = self._cell_starts(text)
        return starts[0].start() if starts else None

    def cell_starts(self, path):
        if path not in self.starts:
            matches = self._cell_starts(self.text(path))
            self.starts[path] = {match.group(1): match for match in matches}
        return self.starts[path]

    # header
    def header(self, path):
        if path in self.headers:
            return self.headers[path]
        where = f"kit Liberty file {path.name}"
        library = _parse(self.head(path) + "\n}\n", where, 1)
        if library.group_name != "library":
            raise KuvasError(f"{where}: does not begin with a library group")

        facts = {"file": path.name}
        for key in ("delay_model",) + UNIT_KEYS:
            facts[key] = _attribute(library, key, where)
        facts["capacitive_load_unit"] = _attribute(library, "capacitive_load_unit", where)
        for key in THRESHOLD_KEYS + ("slew_derate_from_library",) + NOMINAL_KEYS:
            facts[key] = _number(library, key, where)

        conditions = _single_group(library, "operating_conditions", where)
        facts["operating_conditions"] = {"name": _plain(conditions.args[0])}
        for key in ("process", "temperature", "voltage"):
            facts["operating_conditions"][key] = _number(
                conditions, key, f"{where}: operating_conditions")
        facts["default_operating_conditions"] = _attribute(
            library, "default_operating_conditions", where)

        facts["voltage_map"] = {}
        for entry in library.get_attributes("voltage_map"):
            if len(entry) != 2:
                raise KuvasError(f"{where}: voltage_map {entry!r} needs a name and a voltage")
            facts["voltage_map"][_plain(entry[0])] = _plain(entry[1])
        if not facts["voltage_map"]:
            raise KuvasError(f"{where}: voltage_map is missing")

        # Some re-characterised kit files leave these out, so only the recorded
        # header of each flavour and process must have them.
        for kind in ("input_voltage", "output_voltage"):
            facts[kind] = None
            if library.get_groups(kind):
                group = _single_group(library, kind, where)
                facts[kind] = {"name": _plain(group.args[0])}
                for attribute in group.attributes:
                    facts[kind][attribute.name] = _plain(attribute.value)

        templates = {}
        for group in library.get_groups("lu_table_template"):
            name = _plain(group.args[0]) if group.args else None
            templates[name] = {key: group.get_attributes(key) for key in ("index_1", "index_2")}
        self.templates[path] = templates
        self.headers[path] = facts
        return facts

    # cells
    def find_cell(self, name, flavour, process):
        """Kit Liberty file holding cell `name`, searched family by family."""
        searched = []
        for family in FAMILIES:
            path = self.liberty_path(family, flavour, process)
            searched.append(path.name)
            if name in self.cell_starts(path):
                return path
        raise KuvasError(f"cell {name}: not found in the kit Liberty files "
                         f"{', '.join(searched)} under {self.kit.liberty_folder}")

    def cell_piece(self, path, name):
        """Text of one cell group, found by brace matching."""
        text = self.text(path)
        starts = self.cell_starts(path)
        match = starts[name]
        depth = 0
        end = None
        for token in TOKEN.finditer(text, match.end() - 1):
            if token.group() == "{":
                depth += 1
            elif token.group() == "}":
                depth -= 1
                if depth == 0:
                    end = token.end()
                    break
        where = f"kit Liberty file {path.name}: cell {name}"
        if end is None:
            raise KuvasError(f"{where}: cell group is not closed")

        # An unclosed group inside the cell would swallow the next cell or the
        # closing brace of the library, and still parse, so the gap must be blank.
        later = [other.start() for other in starts.values() if other.start() > match.start()]
        if later and end > min(later):
            raise KuvasError(f"{where}: cell group is not closed before the next cell")
        rest = COMMENT.sub("", text[end:min(later)] if later else text[end:]).strip()
        if not later and not rest:
            raise KuvasError(f"{where}: cell group is not closed before the library ends")
        if rest != ("" if later else "}"):
            raise KuvasError(f"{where}: text after the cell group is not blank "
                             f"(an unbalanced brace?)")
        return text[match.start():end], text.count("\n", 0, match.start()) + 1

    def cell(self, name, process):
        """Pins, kit functions, arcs and grid of one cell, without table values."""
        base, flavour = split_cell(name)
        path = self.find_cell(name, flavour, process)
        self.header(path)
        piece, line = self.cell_piece(path, name)
        where = f"kit Liberty file {path.name}: cell {name}"
        wrapper = _parse("library (piece) {\n" + piece + "\n}\n", where, line - 1)
        groups = wrapper.groups
        if len(groups) != 1 or groups[0].group_name != "cell" or groups[0].get_groups("cell"):
            raise KuvasError(f"{where}: piece does not hold exactly one cell group")
        cell = groups[0]

        inputs, outputs, functions, arcs = [], [], {}, []
        for kind in ("bus", "bundle"):
            if cell.get_groups(kind):
                raise KuvasError(f"{where}: {kind} groups are not supported")
        for pin in cell.get_groups("pin"):
            pin_name = _plain(pin.args[0]) if len(pin.args) == 1 else None
            if not pin_name:
                raise KuvasError(f"{where}: pin group needs exactly one name")
            pin_where = f"{where}: pin {pin_name}"
            direction = _attribute(pin, "direction", pin_where)
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                outputs.append(pin_name)
                functions[pin_name] = _attribute(pin, "function", pin_where)
                arcs += [self._arc(path, pin_name, timing, pin_where)
                         for timing in pin.get_groups("timing")]
            else:
                raise KuvasError(f"{pin_where}: direction {direction!r} is not supported")
        if not outputs:
            raise KuvasError(f"{where}: has no output pin")
        if not arcs:
            raise KuvasError(f"{where}: has no timing arc")
        for arc in arcs[1:]:
            if (arc["index_1"], arc["index_2"]) != (arcs[0]["index_1"], arcs[0]["index_2"]):
                raise KuvasError(f"{where}: arc {arc['related_pin']}->{arc['pin']} uses another "
                                 f"grid than arc {arcs[0]['related_pin']}->{arcs[0]['pin']}")

        for arc in arcs:
            self._check_conditions(arc, inputs, where)

        area = _number(cell, "area", where)
        lef, lef_area = self.lef_area(flavour, name)
        if abs(lef_area - area) > AREA_LIMIT + FLOAT_SLACK:
            raise KuvasError(f"cell {name}: area {area} in {path.name} differs from "
                             f"{lef_area} in {lef} by more than {AREA_LIMIT}")

        return {"base":         base,
                "flavour":      flavour,
                "process":      process,
                "liberty":      path.name,
                "lef":          lef,
                "area":         lef_area,
                "inputs":       inputs,
                "outputs":      outputs,
                "kit_function": functions,
                "index_1":      arcs[0]["index_1"],
                "index_2":      arcs[0]["index_2"],
                "arcs":         arcs}

    def _arc(self, path, pin, timing, where):
        related = _attribute(timing, "related_pin", where)
        where = f"{where}: timing from {related}"
        sense = _attribute(timing, "timing_sense", where)
        if sense not in TIMING_SENSES:
            raise KuvasError(f"{where}: timing_sense {sense!r} is not one of "
                             f"{', '.join(TIMING_SENSES)}")
        # Liberty takes a missing timing_type as combinational.
        kind = _attribute(timing, "timing_type", where, required=False) or "combinational"
        arc = {"pin":          pin,
               "related_pin":  related,
               "timing_sense": sense,
               "timing_type":  kind,
               "when":         _attribute(timing, "when", where, required=False),
               "sdf_cond":     _attribute(timing, "sdf_cond", where, required=False)}
        if arc["when"] is not None:
            where = f"{where} when {arc['when']}"

        rises = timing.get_groups("cell_rise")
        if len(rises) != 1:
            raise KuvasError(f"{where}: expected one cell_rise table, found {len(rises)}")
        grid = self._grid(path, rises[0], where)
        for table in timing.groups:
            if table is not rises[0] and self._grid(path, table, where) != grid:
                raise KuvasError(f"{where}: {table.group_name} index differs from cell_rise")
        arc["index_1"], arc["index_2"] = grid
        return arc

    @staticmethod
    def _check_conditions(arc, inputs, where):
        """An arc's when and sdf_cond must read, name only inputs, and agree over every vector."""
        where = f"{where}: timing from {arc['related_pin']} to {arc['pin']}"
        if arc["related_pin"] not in inputs:
            raise KuvasError(f"{where}: related_pin {arc['related_pin']} is no input")
        tables = {}
        for key, reader in (("when", logic.parse), ("sdf_cond", logic.parse_sdf)):
            if arc[key] is None:
                continue
            try:
                tables[key] = logic.table(arc[key], inputs, reader)
            except KuvasError as error:
                raise KuvasError(f"{where}: {key} {arc[key]!r}: {error}") from None
        if len(tables) == 1:
            raise KuvasError(f"{where}: {next(iter(tables))} is given without "
                             f"{'sdf_cond' if 'when' in tables else 'when'}")
        if tables and tables["when"] != tables["sdf_cond"]:
            raise KuvasError(f"{where}: when {arc['when']!r} and sdf_cond {arc['sdf_cond']!r} differ in logic")

    def _grid(self, path, table, where):
        where = f"{where}: {table.group_name}"
        template = {}
        if table.args:
            template = self.templates[path].get(_plain(table.args[0]), {})
        axes = []
        for key in ("index_1", "index_2"):
            strings = table.get_attributes(key) or template.get(key)
            if not strings:
                raise KuvasError(f"{where}: {key} is missing from the table and its template")
            if len(strings) != 1:
                raise KuvasError(f"{where}: {key} is given {len(strings)} times")
            axes.append(_index(_plain(strings[0]), f"{where}: {key}"))
        return tuple(axes)

    # layout
    def lef_area(self, flavour, name):
        """LEF file name and rounded SIZE product of macro `name`."""
        path = self.kit.lef_folder / LEF_NAME.format(flavour=flavour)
        if path not in self.lefs:
            try:
                self.lefs[path] = path.read_text(encoding="latin-1")
            except OSError as error:
                raise KuvasError(f"missing kit LEF file {path} ({error.strerror})") from None
        text = self.lefs[path]
        macro = re.search(rf"^[ \t]*MACRO[ \t]+{re.escape(name)}[ \t]*$(.*?)^[ \t]*END[ \t]+"
                          rf"{re.escape(name)}[ \t]*$", text, re.M | re.S)
        if not macro:
            raise KuvasError(f"cell {name}: no MACRO in kit LEF file {path.name}")
        sizes = re.findall(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;",
                           macro.group(1), re.M)
        if len(sizes) != 1:
            raise KuvasError(f"cell {name}: expected one SIZE in kit LEF file {path.name}, "
                             f"found {len(sizes)}")
        try:
            width, height = (float(value) for value in sizes[0])
        except ValueError:
            raise KuvasError(f"cell {name}: SIZE {' BY '.join(sizes[0])} in kit LEF file "
                             f"{path.name} is not numeric") from None
        return path.name, round(width * height, AREA_DIGITS)


# ---- facts -------------------------------------------------------------------

def read_headers(reader, flavours, processes):
    """One header per flavour and process, the same in every family file."""
    headers = {}
    for flavour in flavours:
        for process in processes:
            paths = [reader.liberty_path(family, flavour, process) for family in FAMILIES]
            first = reader.header(paths[0])
            for kind in ("input_voltage", "output_voltage"):
                if first[kind] is None:
                    raise KuvasError(f"kit Liberty file {paths[0].name}: {kind} group is missing")
            for path in paths[1:]:
                other = reader.header(path)
                for key in SHARED_KEYS:
                    if other[key] != first[key]:
                        raise KuvasError(f"kit Liberty files disagree on {key}: {first[key]!r} "
                                         f"in {paths[0].name}, {other[key]!r} in {path.name}")
            headers[f"{flavour}/{process}"] = dict(
                first, files={family: path.name for family, path in zip(FAMILIES, paths)})
    return headers


def check_corners(library, headers, flavours, library_path):
    """Every corner's supply and temperature against the kit nominal values."""
    for corner in library["corners"]:
        table = library["corner"][corner]
        for flavour in flavours:
            header = headers[f"{flavour}/{table['process']}"]
            for key, nominal in (("vdd", "nom_voltage"), ("temp", "nom_temperature")):
                if abs(table[key] - header[nominal]) > MATCH_LIMIT:
                    raise KuvasError(f"corner {corner}: {key} {table[key]} in {library_path} "
                                     f"does not match {nominal} {header[nominal]} "
                                     f"in {header['file']}")


def build_facts(library_path="library.toml", cells=None, kit_name="asap7"):
    """Kit facts for the chosen cells and the corners of library.toml."""
    library = read_library(library_path)
    kit = find_kit(kit_name)
    names = list(dict.fromkeys(cells)) if cells else default_cells(library)
    if not names:
        raise KuvasError(f"{library_path}: names no cells")
    flavours = list(dict.fromkeys(library["flavours"] + [split_cell(name)[1] for name in names]))
    processes = list(dict.fromkeys(library["corner"][corner]["process"]
                                   for corner in library["corners"]))

    reader = KitReader(kit)
    headers = read_headers(reader, flavours, processes)
    check_corners(library, headers, flavours, library_path)

    # Cells are read at the process of the first corner.
    facts = {"kit":            kit.name,
             "liberty_choice": "newest date stamp where several files match",
             "corners":        {corner: library["corner"][corner] for corner in library["corners"]},
             "headers":        headers,
             "cells":          {name: reader.cell(name, processes[0]) for name in names}}
    return facts


def write_facts(facts, path):
    """Write facts.json through a temporary file, so a failed run leaves none."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # A plain open keeps the usual umask modes, which tempfile would narrow to 0600.
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "w") as handle:
            json.dump(facts, handle, indent=2)
            handle.write("\n")
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


# ---- command line ------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--library", default="library.toml", help="library description")
    parser.add_argument("--out", default=os.path.join("build", "kit", "facts.json"),
                        help="facts file to write")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="full cell names, for example INVx1_ASAP7_75t_R")


def command(args):
    facts = build_facts(args.library, args.cells)
    write_facts(facts, args.out)
    print(f"kuvas kit: {len(facts['cells'])} cells, {len(facts['headers'])} headers "
          f"written to {args.out}")
    return 0
