rtl/rx_training_pkg.sv
rtl/rx_reset_sync.sv
rtl/rx_capture.sv
rtl/rx_deserialiser.sv
rtl/rx_dfe.sv
rtl/rx_sar.sv
rtl/rx_trim.sv
rtl/rx_dither.sv
rtl/rx_lms.sv
rtl/rx_detector.sv
rtl/rx_sequencer.sv
rtl/rx_prbs_checker.sv
rtl/rx_registers.sv
rtl/rx_logic.sv
