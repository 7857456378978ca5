kind = "models"
kit = "sky130hd"

[limits]
arc_error_pct = 5
arc_error_ps = 2
reference_plain_pct = 25
