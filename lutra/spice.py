# ---------------------------------------------------------------------------
# spice.py  Deck rendering, ngspice runner and result cache
# ---------------------------------------------------------------------------
import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from lutra import kit, rawfile

DECKS = Path(__file__).resolve().parent.parent / "decks"

def options(reltol: str) -> str:
    """The .options line of every deck but reltol, which each corner chooses."""
    return f"method=gear reltol={reltol} abstol=1e-12 vntol=1e-6 chgtol=1e-16"


OPTIONS = options("1e-4")

ERROR_LINE = re.compile(r"^\s*(error|fatal|.*timestep too small|.*singular matrix"
                        r"|.*simulation interrupted|.*aborted|.*not a valid .*ignored)",
                        re.I | re.M)


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
@dataclass
class Edge:
    time: float       # input threshold crossing, seconds
    level: int        # level after the edge
    slew: float       # library transition, seconds


@dataclass
class Waveform:
    start: int
    edges: list[Edge] = field(default_factory=list)

    def add(self, time: float, level: int, slew: float) -> None:
        self.edges.append(Edge(time, level, slew))

    def pwl(self, vdd: float, ramp, threshold) -> list[tuple[float, float]]:
        """Corner points of a rail-to-rail straight ramp per edge.

        ramp(slew) gives the full ramp length and threshold(direction) the
        fraction of the swing at which the edge time is referenced.
        """
        level = self.start
        points = [(0.0, level * vdd)]
        for edge in sorted(self.edges, key=lambda item: item.time):
            if edge.level == level:
                raise SimulationError(f"edge at {edge.time:.4e} s does not change the level")
            full = ramp(edge.slew)
            direction = "rise" if edge.level else "fall"
            fraction = threshold(direction)
            if direction == "fall":
                fraction = 1.0 - fraction
            begin = edge.time - fraction * full
            if begin <= points[-1][0]:
                raise SimulationError(f"edges overlap near {edge.time:.4e} s")
            points.append((begin, level * vdd))
            points.append((begin + full, edge.level * vdd))
            level = edge.level
        return points


def pwl_text(name: str, points: list[tuple[float, float]]) -> str:
    body = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"v{name.lower()} {name} 0 pwl({body})"


# ---------------------------------------------------------------------------
# Rendering
# ---------------------------------------------------------------------------
@lru_cache(maxsize=None)
def template(kind: str) -> str:
    path = DECKS / f"{kind}.sp"
    if not path.is_file():
        raise SimulationError(f"no deck template {path}")
    return path.read_text()


def render(kind: str, **fields) -> str:
    fields.setdefault("options", OPTIONS)
    try:
        return template(kind).format(**fields)
    except KeyError as missing:
        raise SimulationError(f"deck {kind} needs field {missing}") from None


def subcircuit_text(cell) -> str:
    """The kit's subcircuit of one cell, or of a tuple of cells joined."""
    if isinstance(cell, str):
        return kit.subcircuit(cell)
    return "".join(kit.subcircuit(name) for name in cell)


# ---------------------------------------------------------------------------
# Cache key
# ---------------------------------------------------------------------------
@lru_cache(maxsize=None)
def _environment_digest(section: str) -> bytes:
    digest = hashlib.sha256()
    digest.update(kit.spiceinit().read_bytes())
    for path in kit.section_model_files(section) + kit.osdi_files():
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    digest.update(kit.ngspice_version().encode())
    return digest.digest()


def cache_key(deck: str, subcircuit: str, section: str) -> str:
    digest = hashlib.sha256()
    digest.update(deck.encode())
    digest.update(subcircuit.encode())
    digest.update(_environment_digest(section))
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------
@dataclass
class Runner:
    build: Path
    section: str
    count: int = 0          # simulations run, cache hits excluded
    hits: int = 0
    runs: int = 0           # ngspice processes started

    def __post_init__(self):
        self.build = Path(self.build)
        self.folder = self.build / "run" / f"worker{os.getpid()}"
        self.cache = self.build / "cache"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cache.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit.spiceinit(), self.folder / ".spiceinit")

    def _deck(self, kind: str, cell: str, vectors: list[str], stop: float, fields: dict):
        """Deck text, its cache file and the end time that the raw file must reach."""
        stop_text = f"{stop:.6e}"
        deck = render(kind, cell=cell, subcircuit="cell.sp", raw="out.raw",
                      vectors=" ".join(vectors), stop=stop_text, **fields)
        key = cache_key(deck, subcircuit_text(cell), self.section)
        # ngspice may end a hair before the printed stop time
        return deck, self.cache / key[:2] / f"{key}.raw", float(stop_text) * (1 - 1e-9)

    def _cached(self, cached: Path, vectors: list[str], end: float):
        if cached.is_file():
            try:
                data = rawfile.read(cached, vectors=vectors, end_time=end)
                self.hits += 1
                return data
            except rawfile.RawFileError:
                cached.unlink()
        return None

    def _store(self, raw: Path, cached: Path) -> None:
        """Atomic entry into the cache."""
        cached.parent.mkdir(exist_ok=True)
        staged = cached.with_suffix(f".{os.getpid()}.part")
        shutil.copyfile(raw, staged)
        os.replace(staged, cached)

    def _ngspice(self, kind: str, cell: str, deck: str) -> str:
        (self.folder / "cell.sp").write_text(subcircuit_text(cell))
        (self.folder / "deck.sp").write_text(deck)
        env = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=self.folder, env=env,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
        self.runs += 1
        log = done.stdout + done.stderr
        (self.folder / "deck.log").write_text(log)
        if done.returncode != 0:
            raise SimulationError(f"ngspice exited {done.returncode} on {kind} deck of {cell}:"
                                  f" {_first_error(log)}")
        bad = ERROR_LINE.search(log)
        if bad:
            raise SimulationError(f"ngspice reported '{bad.group(0).strip()}' on {kind} deck"
                                  f" of {cell}")
        return log

    def run(self, kind: str, cell: str, vectors: list[str], stop: float,
            **fields) -> rawfile.RawData:
        deck, cached, end = self._deck(kind, cell, vectors, stop, fields)
        data = self._cached(cached, vectors, end)
        if data is not None:
            return data
        raw = self.folder / "out.raw"
        raw.unlink(missing_ok=True)
        try:
            self._ngspice(kind, cell, deck)
        finally:
            self.count += 1
        try:
            data = rawfile.read(raw, vectors=vectors, end_time=end)
        except rawfile.RawFileError as error:
            raise SimulationError(str(error)) from None
        self._store(raw, cached)
        return data

    def run_many(self, kind: str, cell: str, vectors: list[str],
                 items: list[dict]) -> list[rawfile.RawData]:
        """Decks that differ only in their PWL sources and stop times.

        Each item holds the fields of one deck and its stop. Cached decks
        are read back; the others run in one ngspice process, one transient
        and one raw file each, with the sources of each deck set by alter.
        Every raw file is cached under its own deck's key, the key a lone
        run of that deck would have. A batch that ngspice refuses is run
        again one deck at a time, so the error names its own deck.
        """
        found = [None] * len(items)
        missing = []
        for number, item in enumerate(items):
            fields = dict(item)
            stop = fields.pop("stop")
            deck, cached, end = self._deck(kind, cell, vectors, stop, fields)
            found[number] = self._cached(cached, vectors, end)
            if found[number] is None:
                missing.append((number, fields, stop, deck, cached, end))
        if len(missing) == 1:
            number, fields, stop, *_ = missing[0]
            found[number] = self.run(kind, cell, vectors, stop, **fields)
        elif missing:
            for number, data in self._batch(kind, cell, vectors, missing):
                found[number] = data
        return found

    def _batch(self, kind, cell, vectors, missing):
        shape = None
        for _, fields, *_ in missing:
            here = ({k: v for k, v in fields.items() if k != "sources"},
                    source_names(fields["sources"]))
            if shape is not None and here != shape:
                raise SimulationError(f"batched {kind} decks of {cell} differ beyond their"
                                      f" sources")
            shape = here
        first = missing[0][3]
        lines = ["set num_threads=1", "set filetype=binary"]
        raws = []
        for index, (number, fields, stop, deck, cached, end) in enumerate(missing):
            if index:
                lines += alter_lines(fields["sources"])
            raw = self.folder / f"out{index}.raw"
            raw.unlink(missing_ok=True)
            raws.append(raw)
            lines.append(f"tran {fields['step']} {stop:.6e} 0 {fields['max_step']}")
            lines.append(f"write {raw.name} {' '.join(vectors)}")
            lines.append("destroy all")
        head, _, rest = first.partition(".control\n")
        _, _, tail = rest.partition(".endc\n")
        if not rest or not tail:
            raise SimulationError(f"{kind} deck has no .control block to batch")
        deck = head + ".control\n" + "\n".join(lines) + "\n.endc\n" + tail
        try:
            self._ngspice(kind, cell, deck)
            done = [rawfile.read(raw, vectors=vectors, end_time=item[5])
                    for raw, item in zip(raws, missing)]
        except (SimulationError, rawfile.RawFileError):
            # the transients that ran, and then one deck at a time, so a
            # failure names its own deck
            written = sum(raw.is_file() for raw in raws)
            self.count += min(len(missing), written + 1)
            return [(number, self.run(kind, cell, vectors, stop, **fields))
                    for number, fields, stop, *_ in missing]
        self.count += len(missing)
        for raw, item in zip(raws, missing):
            self._store(raw, item[4])
        return [(item[0], data) for item, data in zip(missing, done)]


SOURCE_LINE = re.compile(r"^(v\S+) \S+ 0 pwl\((.*)\)$")


def alter_lines(sources: str) -> list[str]:
    """ngspice alter commands that set every PWL source of a deck."""
    lines = []
    for line in sources.splitlines():
        found = SOURCE_LINE.match(line.strip())
        if not found:
            raise SimulationError(f"source line {line!r} is not a PWL source")
        lines.append(f"alter @{found.group(1)}[pwl] = [ {found.group(2)} ]")
    return lines


def source_names(sources: str) -> list[str]:
    """Source and node of every PWL source line, in order."""
    names = []
    for line in sources.splitlines():
        if not SOURCE_LINE.match(line.strip()):
            raise SimulationError(f"source line {line!r} is not a PWL source")
        names.append(" ".join(line.split()[:2]))
    return names


def _first_error(log: str) -> str:
    for line in log.splitlines():
        if "error" in line.lower():
            return line.strip()
    return log.strip().splitlines()[-1] if log.strip() else "no output"
