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

# transient accuracy; a tighter reltol moves constraint values by well under 0.25 ps
OPTIONS = "method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16"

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

    def __post_init__(self):
        self.build = Path(self.build)
        self.folder = self.build / "run" / f"worker{os.getpid()}"
        self.cache = self.build / "cache"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cache.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit.spiceinit(), self.folder / ".spiceinit")

    def run(self, kind: str, cell: str, vectors: list[str], stop: float,
            **fields) -> rawfile.RawData:
        subcircuit = kit.subcircuit(cell)
        stop_text = f"{stop:.6e}"
        deck = render(kind, cell=cell, subcircuit="cell.sp", raw="out.raw",
                      vectors=" ".join(vectors), stop=stop_text, **fields)
        # ngspice may end a hair before the printed stop time
        stop = float(stop_text) * (1 - 1e-9)
        key = cache_key(deck, subcircuit, self.section)
        cached = self.cache / key[:2] / f"{key}.raw"
        if cached.is_file():
            try:
                data = rawfile.read(cached, vectors=vectors, end_time=stop)
                self.hits += 1
                return data
            except rawfile.RawFileError:
                cached.unlink()

        (self.folder / "cell.sp").write_text(subcircuit)
        (self.folder / "deck.sp").write_text(deck)
        raw = self.folder / "out.raw"
        if raw.exists():
            raw.unlink()
        env = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=self.folder, env=env,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
        self.count += 1
        log = done.stdout + done.stderr
        (self.folder / "deck.log").write_text(log)
        if done.returncode != 0:
            raise SimulationError(f"ngspice exited {done.returncode} on {kind} deck of {cell}:"
                                  f" {_first_error(log)}")
        bad = ERROR_LINE.search(log)
        if bad:
            raise SimulationError(f"ngspice reported '{bad.group(0).strip()}' on {kind} deck"
                                  f" of {cell}")
        try:
            data = rawfile.read(raw, vectors=vectors, end_time=stop)
        except rawfile.RawFileError as error:
            raise SimulationError(str(error)) from None

        # atomic entry into the cache
        cached.parent.mkdir(exist_ok=True)
        staged = cached.with_suffix(f".{os.getpid()}.part")
        shutil.copyfile(raw, staged)
        os.replace(staged, cached)
        return data


def _first_error(log: str) -> str:
    for line in log.splitlines():
        if "error" in line.lower():
            return line.strip()
    return log.strip().splitlines()[-1] if log.strip() else "no output"
