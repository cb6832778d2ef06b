# ------------------------------------------------------------------------------
# engine.py    Deck rendering, result cache and the ngspice pool
# ------------------------------------------------------------------------------

import collections
import hashlib
import heapq
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

import jinja2

from kuvas import KuvasError

ROOT   = Path(__file__).resolve().parent.parent
DECKS  = ROOT / "decks"
TIME   = "/usr/bin/time"
UNSET  = 1e99        # value a deck gives a measure before it runs; a failed measure keeps it

# ngspice errors that void the point they appear in. Warnings printed while the
# operating point is found by gmin or source stepping are not among them.
POINT_ERRORS = re.compile(
    r"^.*(^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
    r"interrupted due to error|no such (vector|variable|command)).*$",
    re.I | re.M)
DECK_ERRORS = re.compile(
    r"^\s*(error on line|fatal\b)|unable to open|could not find|unknown (model|subckt)|"
    r"too (few|many) parameters for subcircuit|is not a valid .* line",
    re.I | re.M)
POINT_LINE = re.compile(r"^kuvas point (\S+) pass (\S+)(.*)$", re.M)
NODE_LINE  = re.compile(r"^([A-Za-z0-9_.%$:\[\]<>\-]+) = (\S+)$", re.M)   # print all after op; # marks device nodes
BEGIN_LINE = re.compile(r"^kuvas begin (\S+)\s*$", re.M)


# ---- kit files ---------------------------------------------------------------

def environment_path(variable):
    value = os.environ.get(variable)
    if not value:
        raise KuvasError(f"${variable} is not set")
    return Path(value)


def osdi_file():
    path = environment_path("PDK_ROOT") / "asap7/models/osdi/bsimcmg.osdi"
    if not path.is_file():
        raise KuvasError(f"missing kit file {path}")
    return path


def model_card(process):
    path = environment_path("PDK_ROOT") / f"asap7/models/ngspice/7nm_{process.upper()}.pm"
    if not path.is_file():
        raise KuvasError(f"missing kit file {path}")
    return path


def spiceinit_text():
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", f"osdi {osdi_file()}"]) + "\n"


@cache
def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise KuvasError(f"ngspice can't be run: {error}")
    found = re.search(r"ngspice-(\S+)", text)
    if not found:
        raise KuvasError(f"ngspice printed no version: {text[:200]!r}")
    return found.group(0)


@cache
def _file_hash(path, identity):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_hash(path):
    """SHA-256 of a file, remembered while its inode, size and change time stay the same."""
    path = Path(path).resolve()
    if not path.is_file():
        raise KuvasError(f"missing file {path}")
    stat = path.stat()
    # The change time follows every write, also one that puts the modification time back.
    return _file_hash(str(path), (stat.st_ino, stat.st_size, stat.st_mtime_ns, stat.st_ctime_ns))


# ---- decks -------------------------------------------------------------------

@dataclass
class Deck:
    """One ngspice run: its text, the names each point prints and the point count."""
    name:   str
    text:   str
    names:  tuple
    count:  int
    nodes:  bool = False         # each point also prints its node voltages (print all after op)
    fold:   object = None        # runs -> points, where a point takes several runs of the deck
    runs:   tuple = ()           # what each run is, where a study answers the deck from another build
    key:    str = field(init=False)

    def __post_init__(self):
        self.key = hashlib.sha256(self.text.encode()).hexdigest()

    def points(self, runs):
        return self.fold(runs) if self.fold else runs


@cache
def _templates():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(template, name, names, count, reads, nodes=False, fold=None, **values):
    """A deck from a template. Every file it reads is hashed into its text, so the cache key follows them."""
    reads = [Path(path).resolve() for path in reads] + [osdi_file()]
    stamps = [f"sha256 {file_hash(path)} {path.name}" for path in reads]
    stamps.append(f"sha256 {hashlib.sha256(spiceinit_text().encode()).hexdigest()} .spiceinit")
    stamps.append(f"simulator {ngspice_version()}")
    text = _templates().get_template(template).render(stamps=stamps, names=names, count=count, **values)
    return Deck(name, text, tuple(names), count, nodes, fold)


def spice_number(value):
    return f"{value:.9g}"


def control_word(value):
    """A level as a word of a .control list or expression. ngspice reads "0.2 -0.3" in a
    compose list as one value, 0.2 - 0.3, so a negative level goes in parentheses, and -0.0,
    which prints as "-0", becomes 0."""
    value += 0.0
    return f"({value:.7g})" if value < 0 else f"{value:.7g}"


# ---- parsing -----------------------------------------------------------------

@dataclass
class Point:
    ok:     bool
    values: dict
    reason: str = ""

    @property
    def ran(self):
        """False for a point the deck never began, as after a point that ended the deck."""
        return self.reason != "no result line"


BEGUN = "no result line after its begin line"


def parse_log(text, names, count, nodes=False):
    """[Point] for a deck's log. A point fails on a missing line or value, an unset pass flag or an error.

    With nodes, the node voltages that print all wrote between a point's begin and
    point lines join its values as "v(NODE)"; device nodes and branch currents do not."""
    points = [Point(False, {}, "no result line") for _ in range(count)]
    whole = DECK_ERRORS.search(text)
    if whole:
        line = text[text.rfind("\n", 0, whole.end()) + 1:].split("\n", 1)[0]
        return [Point(False, {}, f"deck error: {line.strip()[:120]}") for _ in range(count)]
    begins = {match.group(1): match.end() for match in BEGIN_LINE.finditer(text)}
    # A point that began and printed no line says why where ngspice did, up to the next point.
    ends = sorted(begins.values()) + [len(text)]
    for word, start in begins.items():
        index = _integer(word)
        if index is not None and 0 <= index < count:
            errors = POINT_ERRORS.search(text, start, ends[ends.index(start) + 1])
            points[index] = Point(False, {}, BEGUN + (f"; ngspice: {errors.group(0).strip()[:100]}" if errors else ""))
    for match in POINT_LINE.finditer(text):
        index = _integer(match.group(1))
        if index is None or not 0 <= index < count:
            raise KuvasError(f"deck printed a point line it can't hold: {match.group(0)[:120]!r}")
        start = begins.get(match.group(1))
        if start is None:
            points[index] = Point(False, {}, "no begin line")
            continue
        errors = POINT_ERRORS.search(text, start, match.start())
        values, problems = _values(match.group(3), names)
        flag = match.group(2)
        if errors:
            problems.append(f"ngspice: {errors.group(0).strip()[:100]}")
        if flag != "1":
            problems.append(f"pass flag {flag}")
        if nodes and not problems:
            found = dict(NODE_LINE.findall(text, start, match.start()))
            if not found:
                problems.append("no node voltages printed")
            for node, word in found.items():
                try:
                    values[f"v({node})"] = float(word)
                except ValueError:
                    problems.append(f"node {node} garbled: {word!r}")
        points[index] = Point(not problems, values, "; ".join(problems))
    return points


def _integer(word):
    try:
        return int(float(word))
    except ValueError:
        return None


def _values(text, names):
    values, problems = {}, []
    found = dict(re.findall(r"(\w+)=(\S*)", text))
    for name in names:
        word = found.get(name)
        try:
            number = float(word)
        except (TypeError, ValueError):
            problems.append(f"{name} missing" if not word else f"{name} garbled: {word!r}")
            continue
        if not math.isfinite(number) or abs(number) >= UNSET / 10:
            problems.append(f"{name} not measured")
            continue
        values[name] = number
    return values, problems


# ---- cache -------------------------------------------------------------------

class Cache:
    """Parsed figures by deck key under one folder. Keys a build did not use are pruned by prune()."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.used = set()

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        self.used.add(key)
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            data = json.loads(path.read_text())
            return [Point(**point) for point in data["points"]]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise KuvasError(f"cache entry {path} is garbled ({error}); remove it to simulate again")

    def put(self, key, points, cost):
        self.used.add(key)
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        data = {"key": key, "cost": cost, "points": [point.__dict__ for point in points]}
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(data))
        temporary.replace(path)

    def prune(self):
        for path in self.folder.glob("*/*.json"):
            if path.stem not in self.used:
                path.unlink()


# ---- pool --------------------------------------------------------------------

def cores():
    return len(os.sched_getaffinity(0))


_thread = threading.local()
_numbers = itertools.count()


def worker_folder(run_root):
    """The calling thread's own run folder under run_root."""
    if not hasattr(_thread, "number"):
        _thread.number = next(_numbers)
    return Path(run_root) / f"worker{os.getpid()}-{_thread.number}"


def _run(deck, run_root):
    """One deck in this worker's own run folder. Returns (log text, cost of that ngspice process)."""
    folder = worker_folder(run_root)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "deck.sp").write_text(deck.text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    # ngspice's -o file keeps its messages in order with the deck's own lines.
    # GNU time reports ngspice's own CPU time and peak memory, not the pool's.
    log, console, measured = folder / "deck.log", folder / "console.txt", folder / "cost.txt"
    for stale in (log, measured):
        stale.unlink(missing_ok=True)
    with console.open("w") as output:
        returncode = subprocess.run([TIME, "-f", "%U %S %M", "-o", "cost.txt", "ngspice", "-b", "-o", "deck.log",
                                     "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=output, stderr=subprocess.STDOUT).returncode
    try:
        user, system, peak = measured.read_text().split("\n")[-2].split()
        cost = {"cpu_s": float(user) + float(system), "peak_kb": int(peak), "points": deck.count}
    except (OSError, ValueError, IndexError):
        raise KuvasError(f"GNU time left no cost line for deck {deck.name} in {measured}")
    text = (log.read_text(errors="replace") if log.is_file() else "") + "\n" + console.read_text(errors="replace")
    if returncode != 0:
        text += f"\nError: ngspice exit code {returncode}\n"
    return text, cost


@dataclass
class _Group:
    then:    object
    keys:    set
    results: dict = field(default_factory=dict)


class Pool:
    """Decks on one thread per core, each thread starting one ngspice at a time in its own run
    folder. A deck starts as soon as a thread is free, the longest by estimate first, and a
    group's callback runs once its last deck is done, so a flow can add decks while others run."""

    def __init__(self, run_root, costs=None, workers=None, progress=None, estimate=None, logs=None):
        self.run_root = run_root
        self.logs = logs                    # key -> (log text, cost), where a study wants them
        self.costs = costs
        self.workers = workers or cores()
        self.progress = progress
        self.estimate = estimate or (lambda deck: deck.count)
        self.queue = []                     # heap of (not first, -estimate, order, key)
        self.waiting = {}                   # key -> [cache, deck, groups]
        self.finished = collections.deque()
        self.order = itertools.count()

    def submit(self, jobs, then, first=False):
        """Run [(cache, deck)], then call then({deck key: [Point]}) from drain(). Decks submitted
        first start ahead of every other deck that waits."""
        group = _Group(then, {deck.key for _, deck in jobs})
        for cache, deck in jobs:
            if deck.key in group.results:
                continue
            found = cache.get(deck.key)
            if found is not None and len(found) == deck.count:
                group.results[deck.key] = deck.points(found)
                if self.progress:
                    self.progress(deck, None)
            elif deck.key in self.waiting:
                self.waiting[deck.key][2].append(group)
            else:
                self.waiting[deck.key] = [cache, deck, [group]]
                heapq.heappush(self.queue, (not first, -self.estimate(deck), next(self.order), deck.key))
        if len(group.results) == len(group.keys):
            self.finished.append(group)

    def drain(self):
        """Run until every deck is done and every callback has run."""
        with ThreadPoolExecutor(self.workers, thread_name_prefix="kuvas") as threads:
            running = {}
            while True:
                while self.finished:
                    group = self.finished.popleft()
                    group.then(group.results)
                while self.queue and len(running) < self.workers:
                    *_, key = heapq.heappop(self.queue)
                    running[threads.submit(_run, self.waiting[key][1], self.run_root)] = key
                if not running:
                    break
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    key = running.pop(future)
                    cache, deck, groups = self.waiting.pop(key)
                    text, cost = future.result()
                    points = parse_log(text, deck.names, deck.count, deck.nodes)
                    cost = dict(cost, points=sum(point.ran for point in points))
                    if self.logs is not None:
                        self.logs[key] = (text, cost)
                    cache.put(key, points, cost)
                    if self.costs is not None:
                        self.costs.append(dict(cost, deck=deck.name))
                    if self.progress:
                        self.progress(deck, cost)
                    for group in groups:
                        group.results[key] = deck.points(points)
                        if len(group.results) == len(group.keys):
                            self.finished.append(group)


def run_decks(jobs, run_root, costs=None, workers=None, progress=None):
    """{deck key: [Point]} for [(cache, deck)], from each cache or from ngspice in one pool.

    progress(deck, cost) is called for each deck as it is done, with cost None for a
    deck read from its cache."""
    results = {}
    pool = Pool(run_root, costs, workers, progress)
    pool.submit(jobs, results.update)
    pool.drain()
    return results


def clear_run_folders(run_root):
    shutil.rmtree(run_root, ignore_errors=True)
