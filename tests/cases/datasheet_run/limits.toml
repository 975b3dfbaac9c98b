# limits.toml  Test limits of the datasheet generator

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name   = "band_top"
figure = "tuning.top_ghz"
min    = 5.0
unit   = "GHz"
about  = "Highest band at the highest integral code (transistors)"

[[spec]]
name   = "closed_loop_bandwidth"
figure = "blocks.bandwidth_mhz"
min    = 1.5
max    = 12
unit   = "MHz"
about  = "Closed-loop bandwidth at every N (model)"

[[spec]]
name    = "random_jitter"
figure  = "blocks.jitter_ps"
max     = 4
unit    = "ps"
corners = ["tt"]
about   = "Random jitter, 12 kHz to 80 MHz at 5 GHz (estimate from simulated sensitivities and device noise)"

[[spec]]
name    = "band_step_disturbance"
figure  = "blocks.band_step_ps"
max     = 20
unit    = "ps"
stretch = true
about   = "Output phase disturbance of a band step while locked (model)"

[[spec]]
name   = "duty_cycle_doubled_wire"
figure = "duty.duty_pct"
min    = 47
max    = 53
unit   = "%"
at     = { cwire = 3.0e-16 }
about  = "Output duty cycle with every wire load doubled"
