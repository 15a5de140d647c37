rtl/rx_capture.sv
rtl/rx_deserialiser.sv
rtl/rx_dfe.sv
rtl/rx_prbs_checker.sv
rtl/rx_registers.sv
rtl/rx_logic.sv
