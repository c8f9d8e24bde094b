# shift_block timing budget

# Define a virtual clock for the logic on both sides
create_clock -name vclk -period 5.0

# Budget the inputs and outputs
set_input_delay 1.0 -clock vclk [get_ports {a[*]}]
set_output_delay 1.0 -clock vclk [get_ports {y[*] any23 all45}]

# Set the input slew and output load at the middle of the Liberty grid
set_input_transition 0.18 [get_ports {a[*]}]
set_load 0.012 [get_ports {y[*] any23 all45}]
