# ---------------------------------------------------------------------------
# kit.py  Kit file locations and the kit digest
# ---------------------------------------------------------------------------
import hashlib
import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"


class KitError(RuntimeError):
    pass


def kit_root(kit: str = KIT) -> Path:
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: only {KIT} is supported")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under {pdk_root}")
    return root


def _existing(path: Path) -> Path:
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------
def stdcell_netlist() -> Path:
    return _existing(kit_root() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice")


def models_dir() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models"


def corner_models() -> Path:
    return _existing(models_dir() / "cornerMOSlv.lib")


def spiceinit() -> Path:
    return _existing(kit_root() / "libs.tech" / "ngspice" / ".spiceinit")


def liberty_dir() -> Path:
    return kit_root() / "libs.ref" / LIBRARY / "lib"


def liberty(corner: str) -> Path:
    return _existing(liberty_dir() / f"{LIBRARY}_{corner}.lib")


def lef() -> Path:
    return _existing(kit_root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef")


def osdi_files() -> list[Path]:
    """OSDI binaries that the kit's .spiceinit loads."""
    text = spiceinit().read_text()
    found = []
    for match in re.finditer(r"^\s*osdi\s+'?([^'\s]+)'?", text, re.M):
        name = match.group(1)
        name = name.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", KIT)
        found.append(_existing(Path(name)))
    if not found:
        raise KitError(f"no osdi line in {spiceinit()}")
    return found


def section_model_files(section: str) -> list[Path]:
    """Model files that one cornerMOSlv section loads, includes followed."""
    text = corner_models().read_text()
    match = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl",
                      text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"section {section} not in {corner_models()}")
    found = [corner_models()]
    queue = re.findall(r"^\s*\.include\s+(\S+)", match.group(1), re.M | re.I)
    while queue:
        path = _existing(models_dir() / queue.pop(0).strip("'\""))
        if path in found:
            continue
        found.append(path)
        queue += re.findall(r"^\s*\.(?:include|lib)\s+(\S+)", path.read_text(), re.M | re.I)
    return found


# ---------------------------------------------------------------------------
# Subcircuits
# ---------------------------------------------------------------------------
@lru_cache(maxsize=None)
def _netlist_text() -> str:
    return stdcell_netlist().read_text()


def subcircuit(cell: str) -> str:
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n",
                      _netlist_text(), re.M | re.S | re.I)
    if not match:
        raise KitError(f"cell {cell} not in {stdcell_netlist()}")
    return match.group(0)


def subcircuit_ports(cell: str) -> list[str]:
    return subcircuit(cell).split("\n", 1)[0].split()[2:]


# ---------------------------------------------------------------------------
# Digests
# ---------------------------------------------------------------------------
@lru_cache(maxsize=None)
def ngspice_version() -> str:
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    for line in out.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise KitError("ngspice -v printed no version line")


def _hash_files(digest, paths):
    for path in paths:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())


def kit_digest(section: str) -> str:
    """Digest of everything in the kit and tool that can move a result.

    The whole standard-cell netlist is hashed here rather than one
    subcircuit, so every cell of a corner carries the same digest.
    """
    digest = hashlib.sha256()
    _hash_files(digest, [stdcell_netlist(), spiceinit()])
    _hash_files(digest, section_model_files(section))
    _hash_files(digest, osdi_files())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()[:16]


# ---------------------------------------------------------------------------
# Cell area
# ---------------------------------------------------------------------------
def cell_area(cell: str) -> float:
    text = lef().read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise KitError(f"cell {cell} not in {lef()}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"cell {cell} has no SIZE in {lef()}")
    return round(float(size.group(1)) * float(size.group(2)), 4)
