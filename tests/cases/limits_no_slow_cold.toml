# ==============================================================================
# limits_no_slow_cold.toml    Corner tables without slow_cold, for tresd
# ==============================================================================

kind = "analog"
kit  = "sky130"

# ------------------------------------------------------------------------------
# Operating corners (3.0 to 3.6 V, -40 to 125 C)
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 3.0
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "fast_cold"
process = "ff"
vdd     = 3.6
temp    = -40
res     = "low"
cap     = "low"

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 3.0
temp    = 125
res     = "low"
cap     = "low"

[[corner]]
name    = "slow_fast"
process = "sf"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "fast_slow"
process = "fs"
vdd     = 3.3
temp    = 27
