# CLKB falls 50 ps after CLK rises, before the flip-flops' pairs can resolve
create_clock -name CLK -period 2.0 [get_ports CLK]
create_clock -name CLKB -period 2.0 -waveform {1.0 2.05} [get_ports CLKB]
set_input_delay 0.1 -clock CLK [get_ports {DA DB RESET_B}]
set_output_delay 0.1 -clock CLKB [get_ports {QH QL}]
set_load 0.003 [get_ports {QH QL}]
