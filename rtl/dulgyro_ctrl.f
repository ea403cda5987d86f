ctrl_pkg.sv
ctrl_sync.sv
ctrl_freq_counter.sv
ctrl_watchdog.sv
ctrl_sequencer.sv
ctrl_band_search.sv
ctrl_gain_cal.sv
ctrl_lock_detect.sv
ctrl_drift_cal.sv
ctrl_regs.sv
dulgyro_ctrl.sv
