# ---------------------------------------------------------------------------
# drawn.toml  Differential configuration with the core drawn
# ---------------------------------------------------------------------------

include = "signoff/lenkor_diff.limits.toml"

[[cell]]
name   = "lna_diff_core"
layout = "build/layout/lna_diff_core.gds"
