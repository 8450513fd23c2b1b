# ---------------------------------------------------------------------------
# constraint.sdc -- clock and port budgets of atr_sbox
# ---------------------------------------------------------------------------
set period 8.0

# precharge clock, evaluation while high
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# ports
set data_inputs [all_inputs -no_clocks]
set_input_delay  [expr {0.1 * $period}] -clock CLK $data_inputs
set_output_delay [expr {0.1 * $period}] -clock CLK [all_outputs]
set_driving_cell -lib_cell atr_inv_1 -pin Y $data_inputs
set_load 0.005 [all_outputs]
