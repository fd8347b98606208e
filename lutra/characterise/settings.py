# ---------------------------------------------------------------------------
# settings.py  Transient settings of the characterisation at each corner
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from lutra import spice


@dataclass(frozen=True)
class Settings:
    """Largest transient step and relative tolerance of every deck.

    Both are written into the deck as ngspice reads them, so the deck
    text, and with it the cache key, is the same for equal settings.
    """
    max_step: str            # seconds, as written in the tran line
    reltol: str

    @property
    def options(self) -> str:
        return spice.options(self.reltol)

    @property
    def name(self) -> str:
        return f"{float(self.max_step) / 1e-12:g} ps, reltol {self.reltol}"

    @property
    def text(self) -> str:
        """STEP/RELTOL as the Liberty comment and --settings write them, 20e-12/1e-5."""
        return f"{self.max_step}/{self.reltol}"


# the settings every corner was characterised with before the convergence runs
USUAL = Settings("20e-12", "1e-4")

# the settings each built corner is characterised with (method datasheet,
# section 4.1), chosen from the convergence runs CV1 and CV2: reltol decides
# there, and the largest step of 20 ps stays
CHOSEN = {
    "typ_1p20V_25C": Settings("20e-12", "1e-5"),
    "slow_1p08V_125C": Settings("20e-12", "1e-5"),
}


class SettingsError(RuntimeError):
    pass


# the convergence runs of each corner, whose pages reports/CORNER/convergence_RUN.md
# give the differences below: the first on the grid corners of every table,
# the second on the inner grid points that the change of settings moved most
RUNS = {
    "typ_1p20V_25C": ("CV1", "CV3"),
    "slow_1p08V_125C": ("CV2", "CV4"),
}

# the largest difference of the chosen settings from the fine settings or
# the reference over the points of both runs, in ps: the corner's
# simulation error, by which every study and unseen point meets less than
# its bound (method datasheet, section 4.1). Values lie on the search's
# 0.25 ps lattice, as the table's and the direct values that it separates do.
SIMULATION_ERROR_PS = {
    "typ_1p20V_25C": 0.5,
    "slow_1p08V_125C": 0.75,
}


def chosen(corner: str) -> Settings:
    if corner not in CHOSEN:
        raise SettingsError(f"no transient settings are chosen for {corner}")
    return CHOSEN[corner]


def simulation_error(corner: str) -> float:
    if corner not in SIMULATION_ERROR_PS:
        raise SettingsError(f"no simulation error is measured for {corner}")
    return SIMULATION_ERROR_PS[corner]
