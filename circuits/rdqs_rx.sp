.subckt rdqs_rx rdqs_t rdqs_c cal trim4 trim3 trim2 trim1 trim0 gate clk raw vdd vss

* CAL SWITCHES
* In cal both amplifier inputs are tied to a divider so that no input floats. It was meant to sit at a toggling
* strobe's common mode of about 0.12 V; it sits at 0.18 V at tt and ss (signoff/pending, rx_cal_common_mode).
N1 calb cal vss vss nmos_rvt nfin=1 l=20n $ static control, minimum
N2 calb cal vdd vdd pmos_rvt nfin=1 l=20n $ static control, minimum
N3 rdqs_t calb in_t vss nmos_rvt nfin=4 l=20n $ 1.5 kohm into 1 fF keeps the input pole above 50 GHz
N4 rdqs_c calb in_c vss nmos_rvt nfin=4 l=20n $ matches N3
N5 in_t cal cm vss nmos_rvt nfin=2 l=20n $ static short in cal only
N6 in_c cal cm vss nmos_rvt nfin=2 l=20n $ matches N5
R1 vdd cm {47k*rspread}
R2 cm cm_foot {10k*rspread}
N7 cm_foot cal vss vss nmos_rvt nfin=1 l=20n $ 12 uA divider current, on in cal only

* INPUT PAIR
N8 tail vss vdd vdd pmos_rvt nfin=4 l=20n $ about 80 uA tail at tt with the gate at ground
N9 on1 in_t tail vdd pmos_slvt nfin=16 l=20n $ slvt at low current density keeps the pair in saturation at a 0.12 V input
N10 op1 in_c tail vdd pmos_slvt nfin=16 l=20n $ matches N9
R3 on1 vss {5.6k*rspread}
R4 op1 vss {5.6k*rspread}

* OFFSET TRIM
* Each bit switches its load resistors onto op1 when set and onto on1 when clear, so the total load and the
* balance point stay fixed. The fixed leg on on1 balances code 16. The switches sit on the signal side so that an
* open leg rests at ground rather than floating.
R5 leg_fixed vss {300k*rspread}
N11 on1 vdd leg_fixed vss nmos_rvt nfin=1 l=20n $ always on, matches the unit switch
R6 leg_p0 vss {300k*rspread}
R7 leg_n0 vss {300k*rspread}
R8 leg_p1 vss {150k*rspread}
R9 leg_n1 vss {150k*rspread}
R10 leg_p2 vss {75k*rspread}
R11 leg_n2 vss {75k*rspread}
R12 leg_p3 vss {37.5k*rspread}
R13 leg_n3 vss {37.5k*rspread}
R14 leg_p4 vss {18.75k*rspread}
R15 leg_n4 vss {18.75k*rspread}
N12 trimb0 trim0 vss vss nmos_rvt nfin=1 l=20n $ static control, minimum
N13 trimb0 trim0 vdd vdd pmos_rvt nfin=1 l=20n $ static control, minimum
N14 trimb1 trim1 vss vss nmos_rvt nfin=1 l=20n $ static control, minimum
N15 trimb1 trim1 vdd vdd pmos_rvt nfin=1 l=20n $ static control, minimum
N16 trimb2 trim2 vss vss nmos_rvt nfin=1 l=20n $ static control, minimum
N17 trimb2 trim2 vdd vdd pmos_rvt nfin=1 l=20n $ static control, minimum
N18 trimb3 trim3 vss vss nmos_rvt nfin=1 l=20n $ static control, minimum
N19 trimb3 trim3 vdd vdd pmos_rvt nfin=1 l=20n $ static control, minimum
N20 trimb4 trim4 vss vss nmos_rvt nfin=1 l=20n $ static control, minimum
N21 trimb4 trim4 vdd vdd pmos_rvt nfin=1 l=20n $ static control, minimum
N22 op1 trim0 leg_p0 vss nmos_rvt nfin=1 l=20n $ unit switch, about 1 % of the 300 kohm leg
N23 on1 trimb0 leg_n0 vss nmos_rvt nfin=1 l=20n $ matches the op1 side
N24 op1 trim1 leg_p1 vss nmos_rvt nfin=2 l=20n $ 2 unit switches, so the bit is exactly 2 unit legs
N25 on1 trimb1 leg_n1 vss nmos_rvt nfin=2 l=20n $ matches the op1 side
N26 op1 trim2 leg_p2 vss nmos_rvt nfin=4 l=20n $ 4 unit switches, so the bit is exactly 4 unit legs
N27 on1 trimb2 leg_n2 vss nmos_rvt nfin=4 l=20n $ matches the op1 side
N28 op1 trim3 leg_p3 vss nmos_rvt nfin=8 l=20n $ 8 unit switches, so the bit is exactly 8 unit legs
N29 on1 trimb3 leg_n3 vss nmos_rvt nfin=8 l=20n $ matches the op1 side
N30 op1 trim4 leg_p4 vss nmos_rvt nfin=16 l=20n $ 16 unit switches, so the bit is exactly 16 unit legs
N31 on1 trimb4 leg_n4 vss nmos_rvt nfin=16 l=20n $ matches the op1 side

* SECOND STAGE
* Complementary self-biased pair, so its output swings about mid-rail whatever the first stage common mode.
N32 nbias op1 ssrc vss nmos_slvt nfin=4 l=20n $ slvt for a 0.25 V input common mode
N33 x2 on1 ssrc vss nmos_slvt nfin=4 l=20n $ matches N32
N34 nbias op1 psrc vdd pmos_rvt nfin=4 l=20n $ balances N32 at the first stage common mode
N35 x2 on1 psrc vdd pmos_rvt nfin=4 l=20n $ matches N34
N36 ssrc nbias vss vss nmos_rvt nfin=6 l=20n $ self-biased tail
N37 psrc nbias vdd vdd pmos_rvt nfin=6 l=20n $ self-biased tail

* RECEIVED CLOCK
N38 x3 x2 vss vss nmos_rvt nfin=2 l=20n $ first gain stage after the pair
N39 x3 x2 vdd vdd pmos_rvt nfin=3 l=20n $ trip point near mid-rail
N40 rx x3 vss vss nmos_rvt nfin=2 l=20n $ drives the gate latch and the delayed copy
N41 rx x3 vdd vdd pmos_rvt nfin=3 l=20n $ matches N39
N42 rx_mid rx vss vss nmos_rvt nfin=1 l=20n $ delay only
N43 rx_mid rx vdd vdd pmos_rvt nfin=1 l=20n $ delay only
N44 rx_late rx_mid vss vss nmos_rvt nfin=2 l=20n $ drives the output NAND
N45 rx_late rx_mid vdd vdd pmos_rvt nfin=3 l=20n $ drives the output NAND

* RAW OUTPUT
* The received clock ahead of the gate latch, buffered to the logic, which reads it through two core flops as
* rx_static. In cal it holds the receiver's static decision for the trim search; in a read it toggles with the
* strobe into one flop's pin and its wire.
N66 raw_b rx vss vss nmos_rvt nfin=1 l=20n $ minimum, so rx carries two fins more
N67 raw_b rx vdd vdd pmos_rvt nfin=1 l=20n $ minimum, so rx carries two fins more
N68 raw raw_b vss vss nmos_rvt nfin=1 l=20n $ one flop pin and its wire, read only once settled in cal
N69 raw raw_b vdd vdd pmos_rvt nfin=1 l=20n $ matches N68

* GATE LATCH
* The latch is open only while both rx and rx_late are low. It closes on the early rising edge and opens after the
* late falling edge, so the NAND that uses rx_late never sees the latch move while the clock is high.
N46 open_n rx vdd vdd pmos_rvt nfin=2 l=20n $ series pair of the NOR
N47 open rx_late open_n vdd pmos_rvt nfin=2 l=20n $ series pair of the NOR
N48 open rx vss vss nmos_rvt nfin=1 l=20n $ NOR pull-down
N49 open rx_late vss vss nmos_rvt nfin=1 l=20n $ NOR pull-down
N50 openb open vss vss nmos_rvt nfin=1 l=20n $ minimum
N51 openb open vdd vdd pmos_rvt nfin=1 l=20n $ minimum
N52 gate open stored vss nmos_rvt nfin=1 l=20n $ latch input gate, minimum
N53 gate openb stored vdd pmos_rvt nfin=1 l=20n $ latch input gate, minimum
N54 stored_b stored vss vss nmos_rvt nfin=1 l=20n $ latch inverter, minimum
N55 stored_b stored vdd vdd pmos_rvt nfin=1 l=20n $ latch inverter, minimum
N56 held stored_b vss vss nmos_rvt nfin=1 l=20n $ drives the NAND and the keeper gate
N57 held stored_b vdd vdd pmos_rvt nfin=1 l=20n $ drives the NAND and the keeper gate
N58 held openb stored vss nmos_rvt nfin=1 l=20n $ keeper gate, minimum
N59 held open stored vdd pmos_rvt nfin=1 l=20n $ keeper gate, minimum

* OUTPUT
N60 clk_n held nand_mid vss nmos_rvt nfin=2 l=20n $ stacked pull-down sized for equal rise and fall
N61 nand_mid rx_late vss vss nmos_rvt nfin=2 l=20n $ stacked pull-down sized for equal rise and fall
N62 clk_n held vdd vdd pmos_rvt nfin=1 l=20n $ NAND pull-up
N63 clk_n rx_late vdd vdd pmos_rvt nfin=2 l=20n $ NAND pull-up on the switching input
N64 clk clk_n vss vss nmos_rvt nfin=2 l=20n $ drives the delay line input and its wire
N65 clk clk_n vdd vdd pmos_rvt nfin=3 l=20n $ drives the delay line input and its wire

* WIRE LOADS
Cw_calb calb vss {0.15f*wire*cspread}
Cw_in_t in_t vss {0.15f*wire*cspread}
Cw_in_c in_c vss {0.15f*wire*cspread}
Cw_cm cm vss {0.15f*wire*cspread}
Cw_cm_foot cm_foot vss {0.15f*wire*cspread}
Cw_tail tail vss {0.15f*wire*cspread}
Cw_on1 on1 vss {0.15f*wire*cspread}
Cw_op1 op1 vss {0.15f*wire*cspread}
Cw_leg_fixed leg_fixed vss {0.15f*wire*cspread}
Cw_leg_p0 leg_p0 vss {0.15f*wire*cspread}
Cw_leg_n0 leg_n0 vss {0.15f*wire*cspread}
Cw_leg_p1 leg_p1 vss {0.15f*wire*cspread}
Cw_leg_n1 leg_n1 vss {0.15f*wire*cspread}
Cw_leg_p2 leg_p2 vss {0.15f*wire*cspread}
Cw_leg_n2 leg_n2 vss {0.15f*wire*cspread}
Cw_leg_p3 leg_p3 vss {0.15f*wire*cspread}
Cw_leg_n3 leg_n3 vss {0.15f*wire*cspread}
Cw_leg_p4 leg_p4 vss {0.15f*wire*cspread}
Cw_leg_n4 leg_n4 vss {0.15f*wire*cspread}
Cw_trimb0 trimb0 vss {0.15f*wire*cspread}
Cw_trimb1 trimb1 vss {0.15f*wire*cspread}
Cw_trimb2 trimb2 vss {0.15f*wire*cspread}
Cw_trimb3 trimb3 vss {0.15f*wire*cspread}
Cw_trimb4 trimb4 vss {0.15f*wire*cspread}
Cw_nbias nbias vss {0.15f*wire*cspread}
Cw_ssrc ssrc vss {0.15f*wire*cspread}
Cw_x2 x2 vss {0.15f*wire*cspread}
Cw_psrc psrc vss {0.15f*wire*cspread}
Cw_x3 x3 vss {0.15f*wire*cspread}
Cw_rx rx vss {0.15f*wire*cspread}
Cw_rx_mid rx_mid vss {0.15f*wire*cspread}
Cw_rx_late rx_late vss {0.15f*wire*cspread}
Cw_open_n open_n vss {0.15f*wire*cspread}
Cw_open open vss {0.15f*wire*cspread}
Cw_openb openb vss {0.15f*wire*cspread}
Cw_stored stored vss {0.15f*wire*cspread}
Cw_stored_b stored_b vss {0.15f*wire*cspread}
Cw_held held vss {0.15f*wire*cspread}
Cw_clk_n clk_n vss {0.15f*wire*cspread}
Cw_nand_mid nand_mid vss {0.15f*wire*cspread}
Cw_raw_b raw_b vss {0.15f*wire*cspread}

.ends rdqs_rx
