# ---------------------------------------------------------------------------
# class_bounds_small.toml  Class bounds for the small reference case
# ---------------------------------------------------------------------------
[typ_1p20V_25C.data]
bound_ps = 7.0
reason   = "data median error 6 ps over five entries"
run      = "S1"

[typ_1p20V_25C.async]
bound_ps = 3.0
reason   = "async median error 2 ps over three entries"
run      = "S1"

[typ_1p20V_25C.scan]
bound_ps = 5.0
reason   = "no scan cell in the case"
run      = "S1"
