# ---------------------------------------------------------------------------
# arcs.py  Timing types, related edges and check kinds
# ---------------------------------------------------------------------------

# related edge of each constraint timing_type
RELATED_EDGE = {
    "setup_rising":     "rise",
    "hold_rising":      "rise",
    "recovery_rising":  "rise",
    "removal_rising":   "rise",
    "setup_falling":    "fall",
    "hold_falling":     "fall",
    "recovery_falling": "fall",
    "removal_falling":  "fall",
}

CHECK_KIND = {
    "setup_rising":     "setup",
    "hold_rising":      "hold",
    "recovery_rising":  "recovery",
    "removal_rising":   "removal",
    "setup_falling":    "setup",
    "hold_falling":     "hold",
    "recovery_falling": "recovery",
    "removal_falling":  "removal",
}

# constrained edge leads the related edge when the margin is positive
CONSTRAINED_FIRST = {"setup": True, "recovery": True, "hold": False, "removal": False}

OPPOSITE = {"rise": "fall", "fall": "rise"}


class ArcError(ValueError):
    pass


def related_edge(timing_type: str) -> str:
    try:
        return RELATED_EDGE[timing_type]
    except KeyError:
        raise ArcError(f"unknown constraint timing_type {timing_type!r}") from None


def check_kind(timing_type: str) -> str:
    try:
        return CHECK_KIND[timing_type]
    except KeyError:
        raise ArcError(f"unknown constraint timing_type {timing_type!r}") from None


def table_edges(timing_type: str, async_level: int | None) -> dict[str, str]:
    """Constrained-pin transition of each table of a constraint group.

    Recovery and removal hold only the transition that deasserts the
    asynchronous pin, whose asserted level is async_level.
    """
    kind = check_kind(timing_type)
    if kind in ("recovery", "removal"):
        if async_level is None:
            raise ArcError(f"{timing_type} needs the asserted level of its pin")
        edge = "rise" if async_level == 0 else "fall"
        return {f"{edge}_constraint": edge}
    return {"rise_constraint": "rise", "fall_constraint": "fall"}
