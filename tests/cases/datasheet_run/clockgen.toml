# clockgen.toml  Test configuration of the datasheet generator

include = "tests/cases/datasheet_run/limits.toml"

[[spec]]
name    = "flow_setup_slack"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
about   = "Worst setup slack of the routed logic, slow and fast corners"
