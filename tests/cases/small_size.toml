# ----------------------------------------------------------------------
# small_size.toml    design inputs of the small sizing run
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Design inputs and margins, as in designs/opamp.toml
# ----------------------------------------------------------------------
# A relative limits file is taken from the folder above this file's own,
# here tests/, hence the ../
[inputs]
limits   = "../signoff/opamp.limits.toml"
cl_pf    = 2.0
vcm_v    = 0.85
ibias_ua = 10

[margins]
ugf          = 1.05
gain_db      = 1.0
pm_deg       = 3.0
pm_model_deg = 1.0
noise_nv     = 3.0
offset_mv    = 0.3
slew         = 2.0
window_mv    = 100
headroom4_mv = 50
margin9_mv   = 50
margin15_mv  = 50

[bias]
margin9_corners = ["tt", "tt_hot", "ss_hot"]

[nulling]
headroom4_point = "ff_hot_114_low"
search_points   = ["ss_cold_114_low"]

# ----------------------------------------------------------------------
# Two crossings of designs/opamp.toml and the tables that they read
# ----------------------------------------------------------------------
[[tables.crossing]]
name     = "ss_cold"
process  = "ss"
temp     = -40
vdd      = 1.14
passives = "nom"

[[tables.crossing]]
name     = "ff_hot"
process  = "ff"
temp     = 125
vdd      = 1.14
passives = "low"

[[crossing]]
name     = "ss_cold_114_low"
process  = "ss"
temp     = -40
vdd      = 1.14
passives = "low"

[[crossing]]
name     = "ff_hot_114_low"
process  = "ff"
temp     = 125
vdd      = 1.14
passives = "low"
