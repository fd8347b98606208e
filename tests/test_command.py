# ---------------------------------------------------------------------------
# test_command.py  bin/lutra run from a clean clone
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
CORNER   = "typ_1p20V_25C"
MARK     = "lutra imported from "
COMMANDS = ["corners", "characterise", "sample", "extract-sample", "side-by-side", "startup",
            "study", "refine", "rewrite", "check", "report", "lib",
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
    copy = folder / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(copy)], check=True)
    return copy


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
    (copy / ".venv").symlink_to(ROOT / ".venv")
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


def test_merge_as_the_readme_writes_it_equals_the_original(clone, tmp_path):
    found = run(["bin/lutra", "lib", "merge", "--corner", CORNER], clone)
    assert found.returncode == 0, found.stderr
    merged = clone / "build" / "lib" / CORNER / f"lutra_{CORNER}.lib"
    assert found.stdout == f"merged 2 cells into {merged.relative_to(clone)}\n"

    original = tmp_path / "original.lib"
    files = sorted((clone / "lib" / CORNER).glob("*.lib"))
    again = run([ROOT / "bin" / "lutra", "lib", "merge", *files, "-o", original], tmp_path)
    assert again.returncode == 0, again.stderr
    assert MARK not in again.stderr
    assert merged.read_bytes() == original.read_bytes()


def test_missing_environment_fails_with_the_remedy(tmp_path):
    copy = cloned(tmp_path)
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
