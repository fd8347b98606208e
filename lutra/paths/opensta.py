# ---------------------------------------------------------------------------
# opensta.py  Yosys and OpenSTA runs and the timing report reader
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from lutra.paths.design import PathError

ROOT      = Path(__file__).resolve().parents[2]
SYNTH     = ROOT / "synth" / "lutra_paths.tcl"
STA       = ROOT / "sta" / "lutra_paths.tcl"
SDC       = ROOT / "sta" / "lutra_paths.sdc"
TOP       = "lutra_paths"
TIMEOUT   = 120          # seconds, either tool
# the report prints 4 digits, so a sum of three printed values may be off by 1.5 units
PRINTED   = 1.5e-4 + 1e-9


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------
def _run(tool: str, arguments: list, folder: Path, environment: dict) -> str:
    program = shutil.which(tool)
    if program is None:
        raise PathError(f"{tool} is not on PATH")
    try:
        done = subprocess.run([program, *arguments], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=TIMEOUT,
                              env={**os.environ, **environment})
    except subprocess.TimeoutExpired:
        raise PathError(f"{tool} ran longer than {TIMEOUT} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / f"{tool}.log").write_text(output)
    if done.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise PathError(f"{tool} exited with {done.returncode} in {folder}:\n{tail}")
    return output


def synthesise(liberty: Path, folder: Path) -> tuple[Path, Path]:
    """Verilog and JSON netlists of the design mapped to the subset."""
    folder.mkdir(parents=True, exist_ok=True)
    output = _run("yosys", ["-q", "-c", str(SYNTH)], folder,
                  {"LUTRA_LIBERTY": str(Path(liberty).resolve()),
                   "LUTRA_OUT": str(folder.resolve())})
    warned = [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]
    if warned:
        raise PathError("Yosys printed:\n" + "\n".join(warned))
    return folder / f"{TOP}.v", folder / f"{TOP}.json"


def timing(liberty: Path, netlist: Path, folder: Path, script: Path = STA) -> str:
    """OpenSTA's report; any warning or error fails."""
    output = _run("sta", ["-no_init", "-no_splash", "-exit", str(script)], folder,
                  {"LUTRA_LIBERTY": str(Path(liberty).resolve()),
                   "LUTRA_NETLIST": str(Path(netlist).resolve())})
    warned = [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]
    if warned:
        raise PathError("OpenSTA printed:\n" + "\n".join(warned))
    return output


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class ReportedPath:
    endpoint: str            # instance/pin or port
    edge: str                # at the endpoint
    kind: str                # max or min
    startpoint: str          # instance or port
    launch: str              # pin that drives the endpoint's net
    check: str               # setup, hold, recovery, removal or output
    arrival: float
    required: float
    check_time: float        # the library's setup, hold, recovery or removal time
    slack: float


MARKER   = re.compile(r"lutra endpoint (\S+) (rise|fall)")
COVERAGE = re.compile(r"lutra coverage (.+)")
VALUE    = r"(-?\d+\.\d+)"
LINES = {
    "start":    re.compile(r"Startpoint: (\S+) \((.+)\)"),
    "end":      re.compile(r"Endpoint: (\S+) \((.+)\)"),
    "group":    re.compile(r"Path Group: (\S+)"),
    "type":     re.compile(r"Path Type: (max|min)"),
    "header":   re.compile(r"Delay\s+Time\s+Description"),
    "rule":     re.compile(r"-{20,}"),
    "clock":    re.compile(rf"{VALUE}\s+{VALUE}\s+clock (\S+) \((rise|fall) edge\)"),
    "network":  re.compile(rf"{VALUE}\s+{VALUE}\s+clock network delay \(ideal\)"),
    "pessimism": re.compile(rf"{VALUE}\s+{VALUE}\s+clock reconvergence pessimism"),
    "external": re.compile(rf"{VALUE}\s+{VALUE}\s+([\^v] )?(input|output) external delay"),
    "pin":      re.compile(rf"{VALUE}\s+{VALUE}\s+([\^v]) (\S+) \((\S+)\)"),
    "clockpin": re.compile(rf"{VALUE}\s+([\^v]) (\S+) \((\S+)\)"),
    "arrival":  re.compile(rf"{VALUE}\s+data arrival time"),
    "required": re.compile(rf"{VALUE}\s+data required time"),
    "library":  re.compile(rf"{VALUE}\s+{VALUE}\s+library (setup|hold|recovery|removal) time"),
    "slack":    re.compile(rf"{VALUE}\s+slack \((MET|VIOLATED)\)"),
}
EDGES = {"^": "rise", "v": "fall"}


def _lines(block: str, where: str):
    for line in block.splitlines():
        text = line.strip()
        if not text:
            continue
        for key, pattern in LINES.items():
            match = pattern.fullmatch(text)
            if match:
                yield key, match.groups()
                break
        else:
            raise PathError(f"{where}: unread report line {text!r}")


def _path(block: str, endpoint: str, edge: str) -> ReportedPath:
    where = f"path to {endpoint} {edge}"
    seen = {"pins": []}
    arrival = required = check = check_time = None
    for key, groups in _lines(block, where):
        if key == "pin":
            seen["pins"].append((groups[3], EDGES[groups[2]]))
        elif key == "arrival" and arrival is None:
            arrival = float(groups[0])
            seen["launch"] = list(seen["pins"])
        elif key == "required" and required is None:
            required = float(groups[0])
        elif key == "library":
            check, check_time = groups[2], float(groups[0])
        elif key == "external" and groups[3] == "output":
            check, check_time = "output", float(groups[0])
        elif key in ("start", "end", "type", "slack"):
            if key in seen:
                raise PathError(f"{where}: two {key} lines in one path")
            seen[key] = groups
    for key in ("start", "end", "type", "slack"):
        if key not in seen:
            raise PathError(f"{where}: no {key} line")
    if arrival is None or required is None or check is None:
        raise PathError(f"{where}: no arrival, required time or check")
    launch = seen["launch"]
    if not launch or launch[-1] != (endpoint, edge):
        raise PathError(f"{where}: the data path ends at {launch[-1] if launch else None}")
    if endpoint.split("/")[0] != seen["end"][0]:
        raise PathError(f"{where}: the path names endpoint {seen['end'][0]}")
    kind, slack = seen["type"][0], float(seen["slack"][0])
    expected = required - arrival if kind == "max" else arrival - required
    if abs(expected - slack) > PRINTED:
        raise PathError(f"{where}: slack {slack} is not the difference of {required}"
                        f" and {arrival}")
    driver = launch[-2][0] if len(launch) >= 2 else seen["start"][0]
    return ReportedPath(endpoint, edge, kind, seen["start"][0], driver, check, arrival, required,
                 check_time, slack)


def read_report(output: str) -> tuple[list, set]:
    """Every path of the report, and the cells that the coverage step found."""
    parts = MARKER.split(output)
    if len(parts) < 4:
        raise PathError("the OpenSTA report holds no endpoint")
    if parts[0].strip():
        raise PathError(f"unread report text before the first endpoint: {parts[0].strip()[:80]!r}")
    paths, seen = [], set()
    for start in range(1, len(parts), 3):
        endpoint, edge, body = parts[start], parts[start + 1], parts[start + 2]
        if (endpoint, edge) in seen:
            raise PathError(f"endpoint {endpoint} {edge} reported twice")
        seen.add((endpoint, edge))
        body, _, tail = body.partition("lutra coverage ")
        if tail and start + 3 < len(parts):
            raise PathError("the coverage line comes before the last endpoint")
        if tail.strip() and "\n" in tail.strip():
            raise PathError(f"unread report text after the coverage line: {tail.strip()!r:.80}")
        if body.strip() == "No paths found.":
            continue
        blocks = [block for block in re.split(r"(?=^Startpoint: )", body, flags=re.M)
                  if block.strip()]
        found = [_path(block, endpoint, edge) for block in blocks]
        if sorted(path.kind for path in found) != ["max", "min"]:
            raise PathError(f"endpoint {endpoint} {edge}: {len(found)} paths, not one max"
                            f" and one min")
        paths += found
    match = COVERAGE.search(output)
    if match is None:
        raise PathError("the OpenSTA report has no coverage line")
    return paths, set(match.group(1).split())
