source /opt/signoff/sdc.tcl

set period 20.0
set slice 2.5
set phase_width 9.5

# ph1_k rises at 2.5k - 0.75 ns and falls at 2.5k + 8.75 ns, modulo the period
# the origin is 0.75 ns after the rising edge of ph1_0, where the datasheet counts from, and a shift common to every clock changes no path
for {set k 0} {$k < 8} {incr k} {
    set rise [expr {fmod($slice * $k - 0.75 + $period, $period)}]
    create_clock -name ph1_$k -period $period -waveform [list $rise [expr {$rise + $phase_width}]] [get_ports "ph1\[$k\]"]
}

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# y_k is the latch of comparator k, valid 0.6 to 1.2 ns after its strobe on ph1_k falling
for {set k 0} {$k < 8} {incr k} {
    set outside [at_mean_arrival ph1_$k]
    set_input_delay {*}$outside -clock_fall -max 1.2 [get_ports "y\[$k\]"]
    set_input_delay {*}$outside -clock_fall -min 0.6 [get_ports "y\[$k\]"]
}

# the sum is read on the next falling edge of ph1_0, and half the cycle is left to the wiring and the reader
set outside [at_mean_arrival ph1_0]
set_output_delay {*}$outside -clock_fall -max 10.0 [get_ports {sum[*]}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {sum[*]}]

# rst_n is asynchronous and held for many cycles, so only its delay to the registers is bounded
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
