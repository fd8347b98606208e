# ---------------------------------------------------------------------------
# cell_muxflop.toml  Made-up scan flop for side-state tests
# ---------------------------------------------------------------------------
cell    = "cell_muxflop"
inputs  = ["CK", "D", "SE", "SI", "RN"]
outputs = ["Q"]
clock   = "CK"

[storage]
kind       = "ff"
names      = ["IQ", "IQN"]
clocked_on = "CK"
next_state = "(D&!SE)|(SI&SE)"
clear      = "!RN"

[functions]
Q = "IQ"

[[constraint]]
pin         = "D"
related_pin = "CK"
class       = "data"
checks      = ["setup_rising", "hold_rising"]
when        = "!SE"

[[constraint]]
pin         = "SE"
related_pin = "CK"
class       = "scan"
checks      = ["setup_rising", "hold_rising"]
when        = "D&!SI"

[[constraint]]
pin         = "SE"
related_pin = "CK"
class       = "scan"
checks      = ["setup_rising", "hold_rising"]
when        = "!D&SI"

[[constraint]]
pin         = "RN"
related_pin = "CK"
class       = "async"
checks      = ["recovery_rising", "removal_rising"]

[[delay]]
pin          = "Q"
related_pin  = "CK"
timing_type  = "rising_edge"
timing_sense = "non_unate"
