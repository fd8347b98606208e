# ---------------------------------------------------------------------------
# test_command.py  bin/lutra run from a clean clone
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
CORNER   = "typ_1p20V_25C"
MARK     = "lutra imported from "
COMMANDS = ["corners", "characterise", "sample", "extract-sample", "side-by-side", "startup",
            "study", "refine", "rule-check", "seed-grids", "rewrite", "check", "report", "paths",
            "converge",
            "setup-split", "lib",
            "check unseen", "check classes",
            "lib parse", "lib write", "lib merge", "lib subset", "lib scale", "lib convert",
            "lib match"]


def environment() -> dict:
    # one BLAS thread a run, because the help runs go in parallel and each
    # would otherwise start a thread per core while importing numpy
    variables = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    variables.update(PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    return variables


def run(command, folder) -> subprocess.CompletedProcess:
    return subprocess.run([str(word) for word in command], cwd=folder, env=environment(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def cloned(folder: Path) -> Path:
    """The files a clone of the working tree would hold, committed or not."""
    copy = folder / "clone"
    listed = subprocess.run(["git", "ls-files", "-z", "-co", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    for name in filter(None, listed.split("\0")):
        source = ROOT / name
        if source.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    return copy


def environment_of(copy: Path) -> None:
    # the running environment, which holds the dependencies and no lutra
    (copy / ".venv").symlink_to(sys.prefix)


def importer(stderr: str) -> str:
    found = [line[len(MARK):] for line in stderr.splitlines() if line.startswith(MARK)]
    return found[0] if len(found) == 1 else f"no single mark in {stderr!r}"


def choices(usage: str) -> list[str]:
    return re.search(r"\{([\w,-]+)\}", usage).group(1).split(",")


def code_of(text: str) -> list[str]:
    blocks = re.findall(r"^```[^\n]*\n(.*?)^```", text, re.M | re.S)
    prose = re.sub(r"^```.*?^```", "", text, flags=re.M | re.S)
    return blocks + re.findall(r"`([^`\n]+)`", prose)


def bare_commands(text: str) -> list[str]:
    """Code lines that call lutra other than as bin/lutra."""
    found = []
    for code in code_of(text):
        for line in code.splitlines():
            words = line.split()
            if any(re.fullmatch(r"\S*lutra(\.cli)?", word) and word != "bin/lutra"
                   for word in words[:-1]):
                found.append(line)
    return found


@pytest.fixture(scope="module")
def clone(tmp_path_factory) -> Path:
    copy = cloned(tmp_path_factory.mktemp("command"))
    environment_of(copy)
    with open(copy / "lutra" / "__init__.py", "a") as handle:
        handle.write(f"\nimport sys\nsys.stderr.write(f'{MARK}{{__file__}}\\n')\n")
    return copy


# ---------------------------------------------------------------------------
# Clone and environment
# ---------------------------------------------------------------------------
def test_environment_holds_no_lutra(clone):
    found = run([clone / ".venv" / "bin" / "python", "-c", "import lutra"], clone.parent)
    assert found.returncode != 0
    assert "No module named 'lutra'" in found.stderr


def test_every_verb_answers_help_from_outside_the_clone(clone):
    commands = [""] + COMMANDS
    started = [subprocess.Popen([clone / "bin" / "lutra", *command.split(), "--help"],
                                cwd=clone.parent, env=environment(), text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE)
               for command in commands]
    helps = {}
    for command, process in zip(commands, started):
        out, err = process.communicate()
        assert process.returncode == 0, (command, err)
        assert out.startswith(f"usage: lutra {command}".rstrip()), command
        assert importer(err) == str(clone / "lutra" / "__init__.py")
        helps[command] = out
    assert choices(helps[""]) == [name for name in COMMANDS if " " not in name]
    for top in ("lib", "check"):
        assert choices(helps[top]) == [name.split()[1] for name in COMMANDS
                                       if name.startswith(f"{top} ")]


def test_clone_imports_its_own_sources_from_another_copy(clone):
    cell = clone / "lib" / CORNER / "sg13g2_dfrbp_1.lib"
    found = run([clone / "bin" / "lutra", "lib", "parse", cell], ROOT)
    assert found.returncode == 0, found.stderr
    assert re.fullmatch(rf"{re.escape(str(cell))}: 1 cells, \d+ tables\n", found.stdout)
    assert importer(found.stderr) == str(clone / "lutra" / "__init__.py")


def test_clone_goes_before_a_module_path_already_set(clone):
    found = run(["env", f"PYTHONPATH={ROOT}", clone / "bin" / "lutra", "lib", "--help"], ROOT)
    assert found.returncode == 0, found.stderr
    assert importer(found.stderr) == str(clone / "lutra" / "__init__.py")


def test_a_link_to_the_script_runs_the_clone(clone, tmp_path):
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "lutra").symlink_to(clone / "bin" / "lutra")
    found = run([tmp_path / "bin" / "lutra", "lib", "--help"], tmp_path)
    assert found.returncode == 0, found.stderr
    assert importer(found.stderr) == str(clone / "lutra" / "__init__.py")


def test_script_is_the_working_tree_one(clone):
    assert (clone / "bin" / "lutra").read_bytes() == (ROOT / "bin" / "lutra").read_bytes()
    assert os.access(clone / "bin" / "lutra", os.X_OK)


def test_merge_as_the_readme_writes_it_equals_the_original(clone, tmp_path):
    found = run(["bin/lutra", "lib", "merge", "--corner", CORNER], clone)
    assert found.returncode == 0, found.stderr
    merged = clone / "build" / "lib" / CORNER / f"lutra_{CORNER}.lib"
    assert found.stdout == f"merged 2 cells into {merged.relative_to(clone)}\n"

    original = tmp_path / "original.lib"
    files = sorted((clone / "lib" / CORNER).glob("*.lib"))
    # this project's package, run without bin/lutra so that a copy lacking .venv works too
    again = run(["env", f"PYTHONPATH={ROOT}", sys.executable, "-P", "-m", "lutra.cli", "lib",
                 "merge", *files, "-o", original], tmp_path)
    assert again.returncode == 0, again.stderr
    assert MARK not in again.stderr
    assert merged.read_bytes() == original.read_bytes()


@pytest.mark.parametrize("half_made", [False, True], ids=["missing", "half made"])
def test_missing_environment_fails_with_the_remedy(tmp_path, half_made):
    copy = cloned(tmp_path)
    if half_made:
        # a python but no .done, as a failed install of the dependencies leaves it
        (copy / ".venv" / "bin").mkdir(parents=True)
        (copy / ".venv" / "bin" / "python").symlink_to(sys.executable)
    found = run([copy / "bin" / "lutra", "lib", "--help"], tmp_path)
    assert found.returncode == 1
    assert found.stdout == ""
    assert f"run make venv in {copy}" in found.stderr


# ---------------------------------------------------------------------------
# README
# ---------------------------------------------------------------------------
def test_readme_calls_every_verb_as_bin_lutra():
    text = (ROOT / "README.md").read_text()
    assert bare_commands(text) == []
    code = "\n".join(code_of(text))
    missing = [name for name in COMMANDS
               if not re.search(rf"bin/lutra {name}(?![\w-])", code)]
    assert missing == []


@pytest.mark.parametrize("text, bare", [
    ("`lutra lib merge --corner X`", True),
    ("```\nmake lib\nlutra study A --name S1\n```\n", True),
    ("`.venv/bin/python -m lutra.cli lib VERB`", True),
    ("`bin/lutra lib merge` for the `lutra` package and `signoff run signoff/lutra.toml`", False),
])
def test_bare_commands_are_found(text, bare):
    assert bool(bare_commands(text)) == bare
