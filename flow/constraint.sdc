current_design incus_cfg

# serial interface at 10 MHz
set period 100.0
create_clock -name sclk -period $period [get_ports SCLK]

# csb rises half a period after sclk, as the protocol guards the end of a frame. One period
# can't also hold its fall half a period before the next sclk edge, so the fall sits on that
# edge: setup and recovery from it get a full period, hold and removal the multicycle below.
create_clock -name csb -period $period -waveform [list [expr {$period / 2}] $period] [get_ports CSB]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# four inverter gates in the channel, about 2.5 fF each
set_load 0.010 [get_ports {GAIN[*]}]

# port budgets against the mean clock arrival
source /opt/signoff/sdc.tcl
set sclk_outside [at_mean_arrival sclk]
set csb_outside [at_mean_arrival csb]
set io_max [expr {0.2 * $period}]

set_input_delay {*}$sclk_outside -max $io_max [get_ports SDI]
set_input_delay {*}$sclk_outside -min 0.0 [get_ports SDI]

# reset: recovery and removal against both clocks
set_input_delay {*}$sclk_outside -max $io_max [get_ports RST_N]
set_input_delay {*}$sclk_outside -min 0.0 [get_ports RST_N]
set_input_delay {*}$csb_outside -max $io_max -add_delay [get_ports RST_N]
set_input_delay {*}$csb_outside -min 0.0 -add_delay [get_ports RST_N]

set_output_delay {*}$csb_outside -max $io_max [get_ports {GAIN[*]}]
set_output_delay {*}$csb_outside -min 0.0 [get_ports {GAIN[*]}]

# the bit count's clear and the shift enable hold from the sclk edge before csb falls, which
# the protocol puts at least half a period and the high time earlier: one period back here
set_multicycle_path -hold 1 -fall_from [get_clocks csb] -rise_to [get_clocks sclk]
