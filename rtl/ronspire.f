rtl/ronspire_calibration.sv
rtl/ronspire_synchroniser.sv
rtl/ronspire_reset_synchroniser.sv
rtl/ronspire_handshake.sv
rtl/ronspire_count_crossing.sv
rtl/ronspire_long_division.sv
rtl/ronspire_serial_multiplier.sv
rtl/ronspire_mash.sv
rtl/ronspire_requantiser.sv
rtl/ronspire_modulator.sv
rtl/ronspire_spread.sv
rtl/ronspire_setup.sv
rtl/ronspire_registers.sv
rtl/ronspire_window_counter.sv
rtl/ronspire_band_search.sv
rtl/ronspire_level_search.sv
rtl/ronspire_trim.sv
rtl/ronspire_lock_detect.sv
rtl/ronspire_flag_timer.sv
rtl/ronspire_sequencer.sv
rtl/ronspire_ctrl.sv
