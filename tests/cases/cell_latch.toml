# ---------------------------------------------------------------------------
# cell_latch.toml  Made-up latch, open while its gate is high
# ---------------------------------------------------------------------------
cell    = "cell_latch"
inputs  = ["G", "D"]
outputs = ["Q"]
clock   = "G"

[storage]
kind    = "latch"
names   = ["IQ", "IQN"]
enable  = "G"
data_in = "D"

[functions]
Q = "IQ"

[[constraint]]
pin         = "D"
related_pin = "G"
class       = "latch"
checks      = ["setup_falling", "hold_falling"]

[[delay]]
pin          = "Q"
related_pin  = "D"
timing_type  = "combinational"
timing_sense = "positive_unate"
