# ======================================================================
# fd_gate.toml    FD gate and sign of the extracted detector
# ======================================================================

include = "signoff/bundl.toml"
name    = "fd_gate"

# ----------------------------------------------------------------------
# Outside CI: figures only, no row
# ----------------------------------------------------------------------

[[bench]]
name    = "fd_fast"
deck    = "tests/cases/fd_gate_fast.spice"
minutes = 30

[[bench]]
name    = "fd_slow"
deck    = "tests/cases/fd_gate_slow.spice"
minutes = 30
