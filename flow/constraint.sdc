# CLOCKS (ps)
# clk_core and clk_tx come from one source, and every fourth clk_tx edge meets a clk_core edge.
create_clock -name clk_core -period 2500 [get_ports clk_core]
create_clock -name clk_tx -period 625 [get_ports clk_tx]
create_clock -name rck0 -period 625 [get_ports {rck[0]}]
create_clock -name rck1 -period 625 [get_ports {rck[1]}]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORT LOADS (fF)
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# PORT GROUPS
set receive_ports {}
for {set byte 0} {$byte < 2} {incr byte} {
  set names {}
  for {set bit [expr {32 * $byte}]} {$bit < 32 * ($byte + 1)} {incr bit} {
    lappend names "rx_nib\[$bit\]"
  }
  lappend receive_ports [get_ports $names]
}
set transmit_ports [get_ports {tx_nib[*] tx_post[*] gate[*]}]
set clock_ports [get_ports {clk_core clk_tx rck[*]}]
set core_inputs [delete_from_list [all_inputs] [concat $clock_ports [get_ports {rx_nib[*] rst_n}]]]
set core_outputs [delete_from_list [all_outputs] $transmit_ports]

# PORT REFERENCE
# Core port budgets count from the mean clock arrival at the registers, so the tree's own insertion delay is
# not charged to them. Before the tree is built this is the clock itself.
source /opt/signoff/sdc.tcl
set core_clock [at_mean_arrival clk_core]

# CORE PORTS
# The register bus, the comparators, the DRAM command and the static codes to the analog blocks are all
# core registers or are sampled by them, so they are timed like any core port. rx_static, from rdqs_rx's raw
# output, has no clock: it enters two synchroniser flops, and the sequencer reads it RX_SETTLE_CYCLES after a
# trim change, so its core-port delay only bounds the wire into the first flop.
set_input_delay {*}$core_clock -max 500 $core_inputs
set_input_delay {*}$core_clock -min 20 $core_inputs
set_output_delay {*}$core_clock -max 500 $core_outputs
set_output_delay {*}$core_clock -min 0 $core_outputs

# The reset is released by a core flop outside, and the release must also meet recovery at the clk_tx
# registers on the next clk_tx edge, 625 ps later. Its budget is that flop's clock to output and wire.
set_input_delay {*}$core_clock -max 150 [get_ports rst_n]
set_input_delay {*}$core_clock -min 20 [get_ports rst_n]

# WRITE NIBBLES AND READ GATE
# clk_tx is ck0 of the byte's phase generator, routed to this port and to ser4's phase pins with matched delay.
# ser4's first rank takes every bit on the next rising ck0, so these ports are timed against the clock at the
# port and the tree's insertion delay is charged to the path.
# -max 55: the rank needs its data 5 ps before ck0 at its pins at ss, the wire to ser4 takes 20 and the two
# clock routes may differ by 10, with 20 kept. -min -45: the rank holds to 1 ps after ck0 at ff, behind its own
# clock inverter, with the 10 for the clock routes, 34 kept and no wire.
set_output_delay -clock clk_tx -max 55 $transmit_ports
set_output_delay -clock clk_tx -min -45 $transmit_ports

# CORE TO TRANSMIT WORDS
# The gate pattern loads core registers only on the clk_tx edge that meets a clk_core edge (phase 0), so
# those paths get four clk_tx cycles, with the hold check kept on the shared edge. The gearbox's valid flop
# loads only on that edge too, so the core's paths into it get the same. The gearbox reads the core word on
# every clk_tx edge and the phase tracker samples the core toggle on every edge, so both stay single cycle.
set transmit_sources [get_cells {u_burst.gate_go* u_burst.gate_open* u_burst.gate_close*}]
set_multicycle_path -setup -end 4 -from $transmit_sources -to [get_clocks clk_tx]
set_multicycle_path -hold -end 3 -from $transmit_sources -to [get_clocks clk_tx]
set transmit_valid [get_cells {u_gearbox.valid_tx*}]
set_multicycle_path -setup -end 4 -from [get_clocks clk_core] -to $transmit_valid
set_multicycle_path -hold -end 3 -from [get_clocks clk_core] -to $transmit_valid

# RECEIVE NIBBLES
# The retimer launches each nibble on the rising rck edge at the port and the FIFO takes it on the falling
# one behind this block's tree, so these delays stay against the clock at the port.
foreach clock {rck0 rck1} ports $receive_ports {
  set_input_delay -clock $clock -max 150 $ports
  set_input_delay -clock $clock -min 20 $ports
}

# FIFO CROSSINGS
# The Gray write pointer and the FIFO entries cross from each rck into clk_core, bounded to 400 ps. The read side
# uses an entry only after its pointer has passed two core flops, so the bound keeps the Gray code to one step of
# skew and the entry ahead of its pointer.
# The bound also sets the FIFO's depth. Word 0 is read at most 400 + 3 x 2500 = 7,900 ps after nibble 3's rck
# edge, and nibble 16 overwrites entry 0 13 rck periods (8,125 ps) after that edge, so 16 entries hold while
# the bound stays below 625 ps less the read flop's hold and the clocks' skew.
foreach clock {rck0 rck1} {
  set_max_delay -ignore_clock_latency -from [get_clocks $clock] -to [get_clocks clk_core] 400
  set_false_path -hold -from [get_clocks $clock] -to [get_clocks clk_core]
}

# The write side leaves reset on a core flop while rck is stopped with the gate closed, and rck restarts only
# with the next read, many core cycles later. The release is bounded by one core period.
foreach clock {rck0 rck1} {
  set_max_delay -ignore_clock_latency -from [get_clocks clk_core] -to [get_clocks $clock] 2500
  set_false_path -hold -from [get_clocks clk_core] -to [get_clocks $clock]
}
