# ---------------------------------------------------------------------------
# progress.py  A progress bar, or one line per finished table
# ---------------------------------------------------------------------------
import sys

from tqdm import tqdm

from lutra.characterise.base import CharacterisationError


def progress_key(kind: str, job: dict) -> tuple:
    """The table a job belongs to: side states and points share one."""
    if kind == "search":
        when = f"[{job['when']}]" if job.get("when") else ""
        return (job["cell"], f"{job['pin']}/{job['timing_type']}{when}", job["table"])
    if kind == "delay":
        return (job["cell"], f"{job['output']} delays", "all arcs")
    if kind == "capacitance":
        return (job["cell"], job["pin"], "capacitance")
    raise CharacterisationError(f"unknown job kind {kind!r}")


class Progress:
    """A bar on a terminal; elsewhere one line per finished table."""

    def __init__(self, label: str, keys: list, unit: str, stream=None, terminal=None):
        self.stream = stream or sys.stderr
        self.terminal = self.stream.isatty() if terminal is None else terminal
        self.label = label
        self.left = {}
        for key in keys:
            self.left[key] = self.left.get(key, 0) + 1
        self.sums = {key: [0, 0, 0.0] for key in self.left}
        self.bar = tqdm(total=len(keys), desc=label, unit=unit, mininterval=5,
                        file=self.stream, disable=not self.terminal)

    def done(self, key: tuple, result: dict | None) -> None:
        """One job of the table finished; None for a job dropped unrun."""
        if self.left.get(key, 0) <= 0:
            raise CharacterisationError(f"no job of {'/'.join(key)} is outstanding")
        self.left[key] -= 1
        if result is not None:
            sums = self.sums[key]
            sums[0] += 1
            sums[1] += result.get("simulations", 0)
            sums[2] += result.get("cpu", 0.0)
        self.bar.update(1)
        if self.left[key] == 0 and not self.terminal:
            runs, simulations, cpu = self.sums[key]
            cell, group, table = key
            print(f"{self.label} {cell} {group} {table}: {runs} jobs, {simulations} simulations,"
                  f" {cpu:.0f} CPU s", file=self.stream, flush=True)

    def close(self) -> None:
        self.bar.close()
