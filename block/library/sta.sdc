# Timing set-up of the library block for its SDL path report
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
