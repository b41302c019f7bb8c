# peafly controller constraints

# Times are in ps and loads in fF, the units of the asap7 Liberty.

current_design peafly_ctrl

# clocks, each at the highest frequency it reaches
set ref_period 4000
set fb_period 1000
set ctl_period 4000
set bus_period 5000

create_clock -name ref -period $ref_period [get_ports ref_clk]
create_clock -name ctlclk -period $ctl_period [get_ports ctlclk]
create_clock -name pclk -period $bus_period [get_ports pclk]

# Every fb flop is held in reset outside LOCKED, where fb runs at 250 MHz. It is timed at the top band
# over N = 8 all the same, which the few flops on it meet with room.
create_clock -name fb -period $fb_period [get_ports fb]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]
set_clock_transition 20 [all_clocks]

# derates on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# APB, 40 % of the period in and 30 % out
set bus_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay -clock pclk -max [expr {0.4 * $bus_period}] $bus_inputs
set_input_delay -clock pclk -min 0 $bus_inputs
set bus_outputs [get_ports {prdata* pready pslverr freq* dmode* load}]
set_output_delay -clock pclk -max [expr {0.3 * $bus_period}] $bus_outputs
set_output_delay -clock pclk -min 0 $bus_outputs

# analog controls on ctlclk, and restart on the reference edge that the divider samples
set control_outputs [get_ports {enable band* n* icp* preset guard rstb}]
set_output_delay -clock ctlclk -max [expr {0.25 * $ctl_period}] $control_outputs
set_output_delay -clock ctlclk -min 0 $control_outputs
set_output_delay -clock ref -max [expr {0.25 * $ref_period}] [get_ports restart]
set_output_delay -clock ref -min 0 [get_ports restart]

# pump_en combines a ctlclk register, the monitor's fb register and a falling-edge ref register into
# the pump's level-sensitive enable, so it is bounded from each register rather than timed against one clock.
set_max_delay 1000 -ignore_clock_latency -to [get_ports pump_en]

# Asynchronous reset: assertion is asynchronous in every reset synchroniser, and release is retimed
# by its two flops.
set_false_path -from [get_ports rst_n] -to [get_cells {ref_reset.* ctl_reset.* bus_reset.* monitor.run_sync.*}]

# The adder's acknowledge comes from the VCO-rate adder clock into a two-flop synchroniser.
set_false_path -from [get_ports ack] -to [get_cells {ack_sync.meta*}]

# Each crossing ends on the first flop of a synchroniser. The bound of one destination period keeps
# the wire short, and hold does not apply between unrelated clocks.
proc synchroniser {from to period cells} {
    set pins {}
    foreach cell $cells {
        foreach name {D RESETN SETN} { lappend pins {*}[get_pins -quiet $cell/$name] }
    }
    set_max_delay $period -ignore_clock_latency -from [get_clocks $from] -to $pins
    set_false_path -hold -from [get_clocks $from] -to $pins
}

# ref into ctlclk
synchroniser ref ctlclk $ctl_period {windows.msb_sync.meta* windows.beat_sync.meta* good_sync.meta* restart_sync.meta*}

# fb into ctlclk
synchroniser fb ctlclk $ctl_period {missing_sync.meta*}

# ctlclk into ref
synchroniser ctlclk ref $ref_period {reference.hold_sync.meta* reference.armed_sync.meta* reference.request_sync.meta*}

# ref into fb, and the monitor's enable from ctlclk onto its reset synchroniser
synchroniser ref fb $fb_period {monitor.toggle_meta*}
synchroniser ctlclk fb $fb_period {monitor.run_sync.*}

# ctlclk into pclk: the adder reset, the STATUS and look-up toggles, and the returns of the CTRL and answer toggles
synchroniser ctlclk pclk $bus_period {rstb_sync.meta* status_sync.request_sync.meta* icp_index_sync.request_sync.meta* cfg_sync.acknowledge_sync.meta* icp_word_sync.acknowledge_sync.meta*}

# pclk into ctlclk: the CTRL and answer toggles, and the returns of the STATUS and look-up toggles
synchroniser pclk ctlclk $ctl_period {cfg_sync.request_sync.meta* icp_word_sync.request_sync.meta* status_sync.acknowledge_sync.meta* icp_index_sync.acknowledge_sync.meta*}

# Held words of the toggle handshakes stay still from the toggle to the acknowledge, so they
# need only reach their capture flops within one destination period.
synchroniser pclk ctlclk $ctl_period {cfg_sync.dst_word* icp_word_sync.dst_word*}
synchroniser ctlclk pclk $bus_period {status_sync.dst_word* icp_index_sync.dst_word*}
