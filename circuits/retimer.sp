* FLIP-FLOP
* Static master-slave, rising edge of c, with c and cb complementary. Each keeper is an inverter behind a pass
* gate rather than a clocked inverter, so that no stack node floats and the operating point converges.
.subckt retimer_dff d c cb q vdd vss
N1 m cb d vss nmos_rvt nfin=1 l=20n $ input pass gate, minimum
N2 m c d vdd pmos_rvt nfin=1 l=20n $ input pass gate, minimum
N3 mb m vdd vdd pmos_rvt nfin=1 l=20n $ drives the slave pass gate and a keeper
N4 mb m vss vss nmos_rvt nfin=1 l=20n $ drives the slave pass gate and a keeper
N5 mf mb vdd vdd pmos_rvt nfin=1 l=20n $ keeper, minimum
N6 mf mb vss vss nmos_rvt nfin=1 l=20n $ keeper, minimum
N7 m c mf vss nmos_rvt nfin=1 l=20n $ keeper pass gate, minimum
N8 m cb mf vdd pmos_rvt nfin=1 l=20n $ keeper pass gate, minimum
N9 s c mb vss nmos_rvt nfin=1 l=20n $ slave pass gate, minimum
N10 s cb mb vdd pmos_rvt nfin=1 l=20n $ slave pass gate, minimum
N11 q s vdd vdd pmos_rvt nfin=2 l=20n $ drives up to 2 fF of load
N12 q s vss vss nmos_rvt nfin=2 l=20n $ drives up to 2 fF of load
N13 sf q vdd vdd pmos_rvt nfin=1 l=20n $ keeper, minimum
N14 sf q vss vss nmos_rvt nfin=1 l=20n $ keeper, minimum
N15 s cb sf vss nmos_rvt nfin=1 l=20n $ keeper pass gate, minimum
N16 s c sf vdd pmos_rvt nfin=1 l=20n $ keeper pass gate, minimum
Cw_m m vss {0.15f*wire*cspread}
Cw_mb mb vss {0.15f*wire*cspread}
Cw_mf mf vss {0.15f*wire*cspread}
Cw_s s vss {0.15f*wire*cspread}
Cw_sf sf vss {0.15f*wire*cspread}
.ends

* FLIP-FLOP WITH RESET
* As retimer_dff, with the master inverter made a NAND on rst_n and the slave inverter a NOR on rst, so that
* both latches hold a 0 during reset and q stays 0 at release at either clock level.
.subckt retimer_dffr d c cb rst rst_n q vdd vss
N1 m cb d vss nmos_rvt nfin=1 l=20n $ input pass gate, minimum
N2 m c d vdd pmos_rvt nfin=1 l=20n $ input pass gate, minimum
N3 mb m vdd vdd pmos_rvt nfin=1 l=20n $ minimum
N4 mb rst_n vdd vdd pmos_rvt nfin=1 l=20n $ minimum
N5 mb m mr_n vss nmos_rvt nfin=2 l=20n $ two in series, near an inverter's fall
N6 mr_n rst_n vss vss nmos_rvt nfin=2 l=20n $ two in series, near an inverter's fall
N7 mf mb vdd vdd pmos_rvt nfin=1 l=20n $ keeper, minimum
N8 mf mb vss vss nmos_rvt nfin=1 l=20n $ keeper, minimum
N9 m c mf vss nmos_rvt nfin=1 l=20n $ keeper pass gate, minimum
N10 m cb mf vdd pmos_rvt nfin=1 l=20n $ keeper pass gate, minimum
N11 s c mb vss nmos_rvt nfin=1 l=20n $ slave pass gate, minimum
N12 s cb mb vdd pmos_rvt nfin=1 l=20n $ slave pass gate, minimum
N13 sr_p rst vdd vdd pmos_rvt nfin=2 l=20n $ two in series, near an inverter's rise
N14 q s sr_p vdd pmos_rvt nfin=2 l=20n $ two in series, near an inverter's rise
N15 q s vss vss nmos_rvt nfin=1 l=20n $ local load only
N16 q rst vss vss nmos_rvt nfin=1 l=20n $ local load only
N17 sf q vdd vdd pmos_rvt nfin=1 l=20n $ keeper, minimum
N18 sf q vss vss nmos_rvt nfin=1 l=20n $ keeper, minimum
N19 s cb sf vss nmos_rvt nfin=1 l=20n $ keeper pass gate, minimum
N20 s c sf vdd pmos_rvt nfin=1 l=20n $ keeper pass gate, minimum
Cw_m m vss {0.15f*wire*cspread}
Cw_mb mb vss {0.15f*wire*cspread}
Cw_mr_n mr_n vss {0.15f*wire*cspread}
Cw_mf mf vss {0.15f*wire*cspread}
Cw_s s vss {0.15f*wire*cspread}
Cw_sr_p sr_p vss {0.15f*wire*cspread}
Cw_sf sf vss {0.15f*wire*cspread}
.ends

.subckt retimer de do ck ckb gate q3 q2 q1 q0 rck vdd vss

* FIRST RANK
* Every flip-flop on the strobe takes ck and ckb straight from the pins. A local buffer would add its delay to
* the hold time that de and do must give.
Xeven_first de ckb ck even_first vdd vss retimer_dff
Xodd_first do ck ckb odd_first vdd vss retimer_dff

* SECOND RANK
Xeven_second even_first ck ckb even_second vdd vss retimer_dff
Xeven_third even_second ck ckb even_third vdd vss retimer_dff
Xodd_second odd_first ck ckb odd_second vdd vss retimer_dff

* DIVIDER AND START COUNT
* phase toggles on every rising ck edge and rck takes it on the falling edge, gated by start2. The first rck
* rising edge of a burst therefore comes 5 UI after the first gated ck rising edge, when the first nibble is
* complete.
Xphase phase_n ck ckb rst rst_n phase vdd vss retimer_dffr
N1 phase_n phase vdd vdd pmos_rvt nfin=1 l=20n $ feeds one flip-flop input
N2 phase_n phase vss vss nmos_rvt nfin=1 l=20n $ feeds one flip-flop input
Xstart1 vdd ck ckb rst rst_n start1 vdd vss retimer_dffr
Xstart2 start1 ck ckb rst rst_n start2 vdd vss retimer_dffr
N3 write_n phase vdd vdd pmos_rvt nfin=1 l=20n $ feeds one flip-flop input
N4 write_n start2 vdd vdd pmos_rvt nfin=1 l=20n $ feeds one flip-flop input
N5 write_n phase write_s vss nmos_rvt nfin=1 l=20n $ feeds one flip-flop input
N6 write_s start2 vss vss nmos_rvt nfin=1 l=20n $ feeds one flip-flop input
N7 write write_n vdd vdd pmos_rvt nfin=1 l=20n $ feeds one flip-flop input
N8 write write_n vss vss nmos_rvt nfin=1 l=20n $ feeds one flip-flop input
Xrck write ckb ck rst rst_n rck_pre vdd vss retimer_dffr

* RCK BUFFER
N10 rck_n rck_pre vdd vdd pmos_rvt nfin=2 l=20n $ drives the output stage and the nibble register
N11 rck_n rck_pre vss vss nmos_rvt nfin=2 l=20n $ drives the output stage and the nibble register
N12 rck rck_n vdd vdd pmos_rvt nfin=6 l=20n $ 5 fF of FIFO clock in about 25 ps at ss
N13 rck rck_n vss vss nmos_rvt nfin=6 l=20n $ 5 fF of FIFO clock in about 25 ps at ss

* NIBBLE REGISTER
* q3 to q0 change on the rising edge of rck and hold for one rck period, so the FIFO takes them on the falling
* edge. The register is never reset, which leaves the last nibble of a burst for the core.
Xq0 even_third rck rck_n q0 vdd vss retimer_dff
Xq1 odd_second rck rck_n q1 vdd vss retimer_dff
Xq2 even_second rck rck_n q2 vdd vss retimer_dff
Xq3 odd_first rck rck_n q3 vdd vss retimer_dff

* LATE RESET
* hold rises through the resistor, so rst asserts about 2 ns after gate falls, after the last strobe edges
* still in the delay line. A rising gate discharges hold at once, so rst releases within a few tens of ps.
N20 hold_p gate vdd vdd pmos_rvt nfin=1 l=20n $ switch only, the resistor sets the delay
Rhold hold_p hold {300k*rspread}
Chold hold vss {8f*cspread}
N21 hold gate vss vss nmos_rvt nfin=16 l=20n $ empties 8 fF in about 10 ps at ss for a fast release
N22 hold_n hold vdd vdd pmos_rvt nfin=2 l=20n $ fast on release, small against 8 fF
N23 hold_n hold vss vss nmos_rvt nfin=2 l=20n $ fast on release, small against 8 fF
N24 hold_f hold_n vdd vdd pmos_rvt nfin=1 l=20n $ weak positive feedback sharpens the slow ramp
N25 hold hold_n hold_f vdd pmos_rvt nfin=1 l=20n $ weak positive feedback sharpens the slow ramp
N26 rst hold_n vdd vdd pmos_rvt nfin=3 l=20n $ drives four reset gates and rst_n
N27 rst hold_n vss vss nmos_rvt nfin=3 l=20n $ drives four reset gates and rst_n
N28 rst_n rst vdd vdd pmos_rvt nfin=2 l=20n $ drives four reset gates
N29 rst_n rst vss vss nmos_rvt nfin=2 l=20n $ drives four reset gates

* WIRE LOADS
Cw_even_first even_first vss {0.15f*wire*cspread}
Cw_even_second even_second vss {0.15f*wire*cspread}
Cw_even_third even_third vss {0.15f*wire*cspread}
Cw_odd_first odd_first vss {0.15f*wire*cspread}
Cw_odd_second odd_second vss {0.15f*wire*cspread}
Cw_phase phase vss {0.15f*wire*cspread}
Cw_phase_n phase_n vss {0.15f*wire*cspread}
Cw_start1 start1 vss {0.15f*wire*cspread}
Cw_start2 start2 vss {0.15f*wire*cspread}
Cw_write_n write_n vss {0.15f*wire*cspread}
Cw_write_s write_s vss {0.15f*wire*cspread}
Cw_write write vss {0.15f*wire*cspread}
Cw_rck_pre rck_pre vss {0.15f*wire*cspread}
Cw_rck_n rck_n vss {0.15f*wire*cspread}
Cw_hold_p hold_p vss {0.15f*wire*cspread}
Cw_hold hold vss {0.15f*wire*cspread}
Cw_hold_n hold_n vss {0.15f*wire*cspread}
Cw_hold_f hold_f vss {0.15f*wire*cspread}
Cw_rst rst vss {0.15f*wire*cspread}
Cw_rst_n rst_n vss {0.15f*wire*cspread}
.ends
