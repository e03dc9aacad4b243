# The S/H clock at 20 kHz; the trim pins are static once shifted in
create_clock -name clk -period 50000 [get_ports clk]
set_input_delay 1000 -clock clk [get_ports {rst_n trim_shift trim_data}]
