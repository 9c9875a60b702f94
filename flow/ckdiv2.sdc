# ==============================================================================
# ckdiv2.sdc - divider clock, ports and derates
# ==============================================================================

current_design ckdiv2

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# 0.50 ns is the band's top of 1.8 GHz with 10% margin. At 0.45 ns the kit's
# slow Liberty leaves the toggle loop with almost no setup slack.
set period 0.50
create_clock -name ck -period $period [get_ports ck]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [get_ports q]

# RSTB is released at any phase of CKOUT. Either outcome of a release near an
# edge is a valid divider phase, so the path is bounded but has no hold check.
set_input_delay 0 -clock ck [get_ports rstb]
set_max_delay $period -ignore_clock_latency -from [get_ports rstb]
set_false_path -hold -from [get_ports rstb]

# CKDIV2 must settle within one CKOUT period of the edge that launched it.
set_output_delay 0 -clock ck [get_ports q]
