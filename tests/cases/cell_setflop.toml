# ---------------------------------------------------------------------------
# cell_setflop.toml  Made-up flop with clear and preset
# ---------------------------------------------------------------------------
cell    = "cell_setflop"
inputs  = ["CK", "D", "RN", "SN"]
outputs = ["Q", "QN"]
clock   = "CK"

[storage]
kind       = "ff"
names      = ["IQ", "IQN"]
clocked_on = "CK"
next_state = "D"
clear      = "!RN"
preset     = "!SN"

[functions]
Q  = "IQ"
QN = "IQN"

[[constraint]]
pin         = "RN"
related_pin = "CK"
class       = "async"
checks      = ["recovery_rising", "removal_rising"]

[[constraint]]
pin         = "SN"
related_pin = "CK"
class       = "async"
checks      = ["recovery_rising", "removal_rising"]

[[delay]]
pin          = "Q"
related_pin  = "CK"
timing_type  = "rising_edge"
timing_sense = "non_unate"
