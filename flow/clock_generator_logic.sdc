# ----------------------------------------------------------------------------
# clock_generator_logic.sdc  Timing constraints of the logic, ps and fF
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- clocks
# fb is timed at the ring's top frequency (about 10 GHz at ff) over N = 10,
# because the band search counts fb in every band.
set reference_period 4000
set fb_period        1000

create_clock -name ref_clk -period $reference_period [get_ports ref_clk]
create_clock -name fb      -period $fb_period        [get_ports fb]

# Window, done and fb toggles cross through two flops, and counts are read
# only while they stand still.
set_clock_groups -asynchronous -group ref_clk -group fb

# ---------------------------------------------------------------- ports
set port_delay [expr {0.2 * $reference_period}]
set data_inputs [all_inputs -no_clocks]

set_input_delay  $port_delay -clock ref_clk $data_inputs
set_output_delay $port_delay -clock ref_clk [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 2 [all_outputs]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
