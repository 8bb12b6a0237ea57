import sys

INPUT_UNITS = 384   # a side
CROSS_PMOS_UNITS = 16
CROSS_NMOS_UNITS = 8
PORTS = "zq pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 phase swap ck cmp vdd vddq vss"

SELECT_AND_REFERENCE = """\
* CONTROL INVERTERS
Nphase_n phaseb phase vss vss nmos_rvt nfin=1 l=20n $ static, held for a whole SAR pass
Nphase_p phaseb phase vdd vdd pmos_rvt nfin=1 l=20n $ static, held for a whole SAR pass
Nswap_n swapb swap vss vss nmos_rvt nfin=1 l=20n $ static, held for a whole SAR pass
Nswap_p swapb swap vdd vdd pmos_rvt nfin=1 l=20n $ static, held for a whole SAR pass
Nck_n ckb ck vss vss nmos_rvt nfin=4 l=20n $ falling ckb starts the decision, drives the 12-fin tail and the resets
Nck_p ckb ck vdd vdd pmos_rvt nfin=3 l=20n $ rising ckb only resets, with at least 8 core cycles to do it

* REPLICA LEGS
* Both replicas are txleg itself, so they carry the driver's trim devices and resistors. The pad leg pulls zq
* down at code pd in phase 0. In phase 1 a second leg with both halves on drives mid from its pull-up at pu
* against its pull-down at pd.
Xzq_leg vss vdd vss vss vss vss vss vss pd5 pd4 pd3 pd2 pd1 pd0 phaseb zq vdd vddq vss txleg
Xmid_leg vdd vdd pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 phase mid vdd vddq vss txleg

* REFERENCE
Rref_top vddq ref {5k*rspread}
Rref_bottom ref vss {5k*rspread}
Cref ref vss {500f*cspread} $ holds ref against kickback, recovers in 1.3 ns through the divider's 2.5 kohm

* INPUT SELECT
* The swap crosses sense and ref over to the other input, so the comparator's offset changes sign against them.
Nsel_zq sense phaseb zq vss nmos_lvt nfin=8 l=20n $ lvt and 8 fins, so the hold capacitor recovers from a decision's kick within the settle cycles
Nsel_mid sense phase mid vss nmos_lvt nfin=8 l=20n $ same as Nsel_zq
Nsel_ref ref_sel vdd ref vss nmos_lvt nfin=8 l=20n $ always on, gives ref the same series switch as sense
Nstraight_p gate_p swapb sense vss nmos_lvt nfin=8 l=20n $ same as Nsel_zq
Nstraight_n gate_n swapb ref_sel vss nmos_lvt nfin=8 l=20n $ same as Nsel_zq
Ncrossed_p gate_p swap ref_sel vss nmos_lvt nfin=8 l=20n $ same as Nsel_zq
Ncrossed_n gate_n swap sense vss nmos_lvt nfin=8 l=20n $ same as Nsel_zq
* The tail rises from near vss at every decision and couples several hundred mV into the 384 input gates. The
* hold capacitors keep that kick small and equal on both gates, which cancels it against the two unequal sources.
Chold_p gate_p vss {200f*cspread}
Chold_n gate_n vss {200f*cspread}

* STRONGARM
* Every device draws its own 10 mV threshold sigma whatever its fin count, so each group is built of single-fin
* units. The input pair's 384 units a side give 10 mV*sqrt(2/384) = 0.72 mV. A cross-coupled group's share
* was found by shifting every unit on one side by 10 mV and reading the trip point, which gives S, so the share is
* S*sqrt(2/m) for m units a side:
*   corner  cross PMOS (16)  cross NMOS (8)  input pair  total sigma (mV)
*   tt      0.68             0.32            0.72        1.04
*   ss      0.91             0.47            0.72        1.25
*   ff      0.60             0.33            0.72        0.99
* We state the ss figure, 1.25 mV sigma, so 5 mV at 4 sigma. A cross NMOS of 32 units acted while the out
* nodes still rose together, and its share grew faster than its units averaged it, so it stays small.
"""

RESETS_AND_LATCH = """\
Nreset_sp sense_p ckb vss vss nmos_rvt nfin=2 l=20n $ clears the 400-fin sense node within the low phase
Nreset_sn sense_n ckb vss vss nmos_rvt nfin=2 l=20n $ clears the 400-fin sense node within the low phase
Nreset_op out_p ckb vss vss nmos_rvt nfin=1 l=20n $ light on the out node
Nreset_on out_n ckb vss vss nmos_rvt nfin=1 l=20n $ light on the out node
* The tail must be cleared as well. Left floating, it fell through the 768 input units in weak inversion for tens
* of ns and dragged ref through the input gates, so each decision saw the previous one's tail.
Nreset_tail tail ckb vss vss nmos_rvt nfin=2 l=20n $ leaves the 780-fin tail within microvolts of vss 7.5 ns into the low phase

* OUTPUT LATCH
* Each out node drives one single-fin inverter and nothing else, and the latch is cleared through a second
* inverter. The out nodes rise together before they split, and a latch on them fed its state back as offset.
Nbuf_pn outb_p out_p vss vss nmos_rvt nfin=1 l=20n $ smallest load on out_p
Nbuf_pp outb_p out_p vdd vdd pmos_rvt nfin=1 l=20n $ smallest load on out_p
Nbuf_nn outb_n out_n vss vss nmos_rvt nfin=1 l=20n $ smallest load on out_n
Nbuf_np outb_n out_n vdd vdd pmos_rvt nfin=1 l=20n $ smallest load on out_n
Nrebuf_pn outbb_p outb_p vss vss nmos_rvt nfin=1 l=20n $ drives one clear device
Nrebuf_pp outbb_p outb_p vdd vdd pmos_rvt nfin=1 l=20n $ drives one clear device
Nrebuf_nn outbb_n outb_n vss vss nmos_rvt nfin=1 l=20n $ drives one clear device
Nrebuf_np outbb_n outb_n vdd vdd pmos_rvt nfin=1 l=20n $ drives one clear device
Nset_q cmp outb_n vdd vdd pmos_rvt nfin=2 l=20n $ twice the keeper, drives a flop input and wire
Nclear_q cmp outbb_p vss vss nmos_rvt nfin=2 l=20n $ twice the keeper, drives a flop input and wire
Nset_qb cmpb outb_p vdd vdd pmos_rvt nfin=2 l=20n $ matches Nset_q
Nclear_qb cmpb outbb_n vss vss nmos_rvt nfin=2 l=20n $ matches Nclear_q
Nkeep_qn cmp cmpb vss vss nmos_rvt nfin=1 l=20n $ keeper, weak against the set and clear devices
Nkeep_qp cmp cmpb vdd vdd pmos_rvt nfin=1 l=20n $ keeper, weak against the set and clear devices
Nkeep_qbn cmpb cmp vss vss nmos_rvt nfin=1 l=20n $ keeper, weak against the set and clear devices
Nkeep_qbp cmpb cmp vdd vdd pmos_rvt nfin=1 l=20n $ keeper, weak against the set and clear devices
"""

WIRED_NETS = ("phaseb", "swapb", "ckb", "mid", "ref", "sense", "ref_sel", "gate_p", "gate_n", "tail", "sense_p",
              "sense_n", "out_p", "out_n", "outb_p", "outb_n", "outbb_p", "outbb_n", "cmpb")


def units(name, drain, gate, source, bulk, model, count):
    width = max(2, len(str(count)))
    return [f"N{name}{index:0{width}d} {drain} {gate} {source} {bulk} {model} nfin=1 l=20n $ unit of the "
            f"{count}-unit half" for index in range(1, count + 1)]


def netlist():
    lines = ["* Generated by circuits/zq_cal.py (python3 circuits/zq_cal.py > circuits/zq_cal.sp). Edit the "
             "generator, not this file.",
             f".subckt zq_cal {PORTS}",
             ""]
    lines += SELECT_AND_REFERENCE.splitlines()

    # STRONGARM UNITS
    lines.append(f"Ntail tail ckb vdd vdd pmos_rvt nfin=12 l=20n $ weak inversion for the {INPUT_UNITS}-unit pair, "
                 "where its gain over the latch peaks")
    lines += units("input_p", "sense_p", "gate_p", "tail", "vdd", "pmos_rvt", INPUT_UNITS)
    lines += units("input_n", "sense_n", "gate_n", "tail", "vdd", "pmos_rvt", INPUT_UNITS)
    lines += units("latch_pp", "out_p", "out_n", "sense_p", "vdd", "pmos_rvt", CROSS_PMOS_UNITS)
    lines += units("latch_pn", "out_n", "out_p", "sense_n", "vdd", "pmos_rvt", CROSS_PMOS_UNITS)
    lines += units("latch_np", "out_p", "out_n", "vss", "vss", "nmos_rvt", CROSS_NMOS_UNITS)
    lines += units("latch_nn", "out_n", "out_p", "vss", "vss", "nmos_rvt", CROSS_NMOS_UNITS)
    lines += RESETS_AND_LATCH.splitlines()

    lines += ["", "* WIRE LOADS"]
    lines += [f"Cw_{net} {net} vss {{0.15f*wire*cspread}}" for net in WIRED_NETS]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(netlist())
