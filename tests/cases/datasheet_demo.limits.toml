# ----------------------------------------------------------------------------
# datasheet_demo.limits.toml  Corners and rows for the datasheet tests
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.50
temp    = -40

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.95
temp    = 85

[[spec]]
name    = "access_time"
figure  = "access.t_access_ns"
max     = 4.0
unit    = "ns"
about   = "Access time, 1.50 V"
at      = {vdd = 1.5, temp = [-40, 85]}

[[spec]]
name    = "bitline_differential"
figure  = "access.bl_diff_mv"
min     = 100
unit    = "mV"
about   = "Bitline differential at sense enable"
at      = {vdd = [1.5, 1.95], temp = [-40, 85]}

[[spec]]
name      = "read_snm"
figure    = "snm.read_snm_mv"
min       = 60
unit      = "mV"
about     = "Read SNM, mean - 3 sigma"
at        = {vdd = 1.5, temp = [-40, 85]}
samples   = 50
statistic = "3sigma"

[[spec]]
name    = "read_energy"
figure  = "access.read_energy_pj"
max     = 4.0
unit    = "pJ"
about   = "Read energy per access, 1.80 V"
corners = ["tt"]
reason  = "read energy is specified at the typical corner alone"

[[spec]]
name    = "leakage"
figure  = "leakage.idd_ua"
max     = 1.0
unit    = "uA"
about   = "Macro leakage"
corners = ["ff"]
stretch = true
reason  = "leakage is specified at the fast corner alone"

[[spec]]
name    = "model_agreement"
figure  = "model.access_error_pct"
max     = 10
unit    = "%"
about   = "Model access time against transistors"
corners = ["tt"]
reason  = "the model is held to the typical corner"
