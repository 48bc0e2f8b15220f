current_design dll_ctrl

# clocks
create_clock -name CLK -period 6.67 [get_ports CLK]
create_clock -name HCLK -period 3.33 [get_ports HCLK]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# the host port crosses to CLK through toggle synchronisers, and address and
# data are held from the toggle until the acknowledge
set_clock_groups -asynchronous -group [get_clocks CLK] -group [get_clocks HCLK]

# ports
set host_inputs [get_ports {HREQ HWE HADDR[*] HWDATA[*]}]
set host_outputs [get_ports {HACK HRDATA[*]}]
set core_outputs [get_ports {DLL_RSTN TRIM[*] LOCKED LOL CAL_DONE CAL_OOR}]
set asynchronous_inputs [get_ports {RST_N EN CAL_START INWIN EARLY LSEL IRESET FUSE_TRIM[*] FUSE_VALID}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay -max 1.0 -clock HCLK $host_inputs
set_input_delay -min 0.1 -clock HCLK $host_inputs
set_output_delay -max 1.0 -clock HCLK $host_outputs
set_output_delay -min 0.0 -clock HCLK $host_outputs
set_output_delay -max 1.33 -clock CLK $core_outputs
set_output_delay -min 0.0 -clock CLK $core_outputs

# Asynchronous inputs land only on a synchroniser's first stage or, for RST_N and
# IRESET, on the asynchronous clear of a reset synchroniser. They keep a bound of
# one CLK period on their wires, and no hold check.
set_input_delay 0.0 -clock CLK $asynchronous_inputs
set_max_delay 6.67 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
