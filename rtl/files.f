rtl/burst_engine.sv
rtl/dq_ctrl.sv
rtl/dq_regs.sv
rtl/dq_train.sv
rtl/gate_gen.sv
rtl/prbs_check.sv
rtl/prbs_gen.sv
rtl/rx_fifo.sv
rtl/tx_gearbox.sv
rtl/tx_phase.sv
rtl/zq_sar.sv
