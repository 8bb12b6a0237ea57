.subckt dfe_mux e_hi e_lo o_hi o_lo cal_sel1 cal_sel0 de do vdd vss

* CALIBRATION DECODE
N1 normal cal_sel1 vdd vdd pmos_rvt nfin=1 l=20n $ static select, minimum
N2 normal cal_sel1 vss vss nmos_rvt nfin=1 l=20n $ static select, minimum
N3 force_hi_n cal_sel1 vdd vdd pmos_rvt nfin=1 l=20n $ static select, minimum
N4 force_hi_n cal_sel0 vdd vdd pmos_rvt nfin=1 l=20n $ static select, minimum
N5 force_hi_n cal_sel1 force_stack vss nmos_rvt nfin=1 l=20n $ static select, minimum
N6 force_stack cal_sel0 vss vss nmos_rvt nfin=1 l=20n $ static select, minimum
N7 force_hi force_hi_n vdd vdd pmos_rvt nfin=1 l=20n $ static select, minimum
N8 force_hi force_hi_n vss vss nmos_rvt nfin=1 l=20n $ static select, minimum

* EVEN SELECT FROM DO
* even_sel follows do, or cal_sel0 while cal_sel1 is high.
N10 even_sel_p normal vdd vdd pmos_rvt nfin=2 l=20n $ two in series, matched to the pull-down
N11 even_sel_p do vdd vdd pmos_rvt nfin=2 l=20n $ two in series, matched to the pull-down
N12 even_sel_n force_hi even_sel_p vdd pmos_rvt nfin=2 l=20n $ two in series, matched to the pull-down
N13 even_sel_n normal even_sel_s vss nmos_rvt nfin=2 l=20n $ two in series, drives two mux gates in about 10 ps at ss
N14 even_sel_s do vss vss nmos_rvt nfin=2 l=20n $ two in series, drives two mux gates in about 10 ps at ss
N15 even_sel_n force_hi vss vss nmos_rvt nfin=1 l=20n $ static path only
N16 even_sel even_sel_n vdd vdd pmos_rvt nfin=1 l=20n $ drives one mux gate
N17 even_sel even_sel_n vss vss nmos_rvt nfin=1 l=20n $ drives one mux gate

* EVEN MUX
* The consensus term e_hi and e_lo keeps de free of a glitch while the select moves over equal inputs.
N20 even_hi_n even_sel vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N21 even_hi_n e_hi vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N22 even_hi_n e_hi even_hi_s vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N23 even_hi_s even_sel vss vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N24 even_lo_n even_sel_n vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N25 even_lo_n e_lo vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N26 even_lo_n e_lo even_lo_s vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N27 even_lo_s even_sel_n vss vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N28 even_both_n e_hi vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N29 even_both_n e_lo vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N30 even_both_n e_hi even_both_s vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N31 even_both_s e_lo vss vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N32 de even_hi_n vdd vdd pmos_rvt nfin=2 l=20n $ rises into the first rank and the odd select in about 10 ps at ss
N33 de even_lo_n vdd vdd pmos_rvt nfin=2 l=20n $ rises into the first rank and the odd select in about 10 ps at ss
N34 de even_both_n vdd vdd pmos_rvt nfin=2 l=20n $ rises into the first rank and the odd select in about 10 ps at ss
N35 de even_hi_n even_out_s1 vss nmos_rvt nfin=3 l=20n $ three in series, matched to the pull-up
N36 even_out_s1 even_lo_n even_out_s2 vss nmos_rvt nfin=3 l=20n $ three in series, matched to the pull-up
N37 even_out_s2 even_both_n vss vss nmos_rvt nfin=3 l=20n $ three in series, matched to the pull-up

* ODD SELECT FROM DE
N40 odd_sel_p normal vdd vdd pmos_rvt nfin=2 l=20n $ two in series, matched to the pull-down
N41 odd_sel_p de vdd vdd pmos_rvt nfin=2 l=20n $ two in series, matched to the pull-down
N42 odd_sel_n force_hi odd_sel_p vdd pmos_rvt nfin=2 l=20n $ two in series, matched to the pull-down
N43 odd_sel_n normal odd_sel_s vss nmos_rvt nfin=2 l=20n $ two in series, drives two mux gates in about 10 ps at ss
N44 odd_sel_s de vss vss nmos_rvt nfin=2 l=20n $ two in series, drives two mux gates in about 10 ps at ss
N45 odd_sel_n force_hi vss vss nmos_rvt nfin=1 l=20n $ static path only
N46 odd_sel odd_sel_n vdd vdd pmos_rvt nfin=1 l=20n $ drives one mux gate
N47 odd_sel odd_sel_n vss vss nmos_rvt nfin=1 l=20n $ drives one mux gate

* ODD MUX
N50 odd_hi_n odd_sel vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N51 odd_hi_n o_hi vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N52 odd_hi_n o_hi odd_hi_s vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N53 odd_hi_s odd_sel vss vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N54 odd_lo_n odd_sel_n vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N55 odd_lo_n o_lo vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N56 odd_lo_n o_lo odd_lo_s vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N57 odd_lo_s odd_sel_n vss vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N58 odd_both_n o_hi vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N59 odd_both_n o_lo vdd vdd pmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N60 odd_both_n o_hi odd_both_s vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N61 odd_both_s o_lo vss vss nmos_rvt nfin=1 l=20n $ slicer q sees about 4 fins per input
N62 do odd_hi_n vdd vdd pmos_rvt nfin=2 l=20n $ rises into the first rank and the even select in about 10 ps at ss
N63 do odd_lo_n vdd vdd pmos_rvt nfin=2 l=20n $ rises into the first rank and the even select in about 10 ps at ss
N64 do odd_both_n vdd vdd pmos_rvt nfin=2 l=20n $ rises into the first rank and the even select in about 10 ps at ss
N65 do odd_hi_n odd_out_s1 vss nmos_rvt nfin=3 l=20n $ three in series, matched to the pull-up
N66 odd_out_s1 odd_lo_n odd_out_s2 vss nmos_rvt nfin=3 l=20n $ three in series, matched to the pull-up
N67 odd_out_s2 odd_both_n vss vss nmos_rvt nfin=3 l=20n $ three in series, matched to the pull-up

* WIRE LOADS
Cw_normal normal vss {0.15f*wire*cspread}
Cw_force_hi_n force_hi_n vss {0.15f*wire*cspread}
Cw_force_stack force_stack vss {0.15f*wire*cspread}
Cw_force_hi force_hi vss {0.15f*wire*cspread}
Cw_even_sel_p even_sel_p vss {0.15f*wire*cspread}
Cw_even_sel_s even_sel_s vss {0.15f*wire*cspread}
Cw_even_sel_n even_sel_n vss {0.15f*wire*cspread}
Cw_even_sel even_sel vss {0.15f*wire*cspread}
Cw_even_hi_n even_hi_n vss {0.15f*wire*cspread}
Cw_even_hi_s even_hi_s vss {0.15f*wire*cspread}
Cw_even_lo_n even_lo_n vss {0.15f*wire*cspread}
Cw_even_lo_s even_lo_s vss {0.15f*wire*cspread}
Cw_even_both_n even_both_n vss {0.15f*wire*cspread}
Cw_even_both_s even_both_s vss {0.15f*wire*cspread}
Cw_even_out_s1 even_out_s1 vss {0.15f*wire*cspread}
Cw_even_out_s2 even_out_s2 vss {0.15f*wire*cspread}
Cw_odd_sel_p odd_sel_p vss {0.15f*wire*cspread}
Cw_odd_sel_s odd_sel_s vss {0.15f*wire*cspread}
Cw_odd_sel_n odd_sel_n vss {0.15f*wire*cspread}
Cw_odd_sel odd_sel vss {0.15f*wire*cspread}
Cw_odd_hi_n odd_hi_n vss {0.15f*wire*cspread}
Cw_odd_hi_s odd_hi_s vss {0.15f*wire*cspread}
Cw_odd_lo_n odd_lo_n vss {0.15f*wire*cspread}
Cw_odd_lo_s odd_lo_s vss {0.15f*wire*cspread}
Cw_odd_both_n odd_both_n vss {0.15f*wire*cspread}
Cw_odd_both_s odd_both_s vss {0.15f*wire*cspread}
Cw_odd_out_s1 odd_out_s1 vss {0.15f*wire*cspread}
Cw_odd_out_s2 odd_out_s2 vss {0.15f*wire*cspread}
.ends
