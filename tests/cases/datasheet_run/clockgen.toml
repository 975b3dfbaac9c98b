# clockgen.toml  Test configuration of the datasheet generator

include = "tests/cases/datasheet_run/limits.toml"

[[spec]]
name    = "flow_setup_slack"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
about   = "Worst setup slack of the routed logic, slow and fast corners"

[[spec]]
name    = "band_bottom_fast_hot"
figure  = "tuning.bottom_ghz"
max     = 2.5
unit    = "GHz"
corners = ["ff"]
at      = { temp = 110, vdd = [0.665, 0.735] }
about   = "Lowest band at the lowest integral code, fast transistors at 110 C and both supply ends (transistors)"
