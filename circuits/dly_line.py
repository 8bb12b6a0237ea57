"""Writes circuits/dly_line.sp: 32 coarse stages, two 32:1 muxes and the 8-step interpolator."""
import sys
S = dict(stage_n=1, stage_p=1, load_n=2, load_p=2, tinv=1, l2=1, interp=1, buf1=2, buf1p=3, prep=8, pre=6, tg=10, cross=1, fin_n=24, fin_p=30, fin_pb=26, slow=16, rampbuf=1)
for a in sys.argv[1:]:
    k,v=a.split('='); S[k]=int(v)
W=lambda n: f"Cw_{n} {n} vss {{0.15f*wire*cspread}}"
out=[]
def sub(name, ports, devs, nets):
    out.append(f".subckt {name} {ports}")
    out.extend(devs)
    if nets:
        out.append("")
        out.extend(W(n) for n in nets)
    out.append(f".ends {name}\n")
# PRIVATE CELLS
sub("dly_line_stage","in out vdd vss",[
 f"N1 mid in vss vss nmos_rvt nfin={S['stage_n']} l=20n $ minimum, so the chain sets about 14 ps a stage at ff",
 f"N2 mid in vdd vdd pmos_rvt nfin={S['stage_p']} l=20n $ minimum, matches N1",
 f"N3 out mid vss vss nmos_rvt nfin={S['stage_n']} l=20n $ same as the first inverter so rise and fall delays match",
 f"N4 out mid vdd vdd pmos_rvt nfin={S['stage_p']} l=20n $ same as the first inverter",
 f"N5 vss mid vss vss nmos_rvt nfin={S['load_n']} l=20n $ gate load equal to the two mux inputs on out",
 f"N6 vdd mid vdd vdd pmos_rvt nfin={S['load_p']} l=20n $ gate load equal to the two mux inputs on out",
],["mid"])
sub("dly_line_tinv","in out en enb vdd vss",[
 "* The enable devices sit next to the shared output so that the inputs of the off branches, which toggle at\n* other taps, do not couple into it.",
 "N1 out en n_mid vss nmos_rvt nfin=1 l=20n $ minimum, enable next to the output",
 "N2 n_mid in vss vss nmos_rvt nfin=1 l=20n $ minimum, input next to the rail",
 "N3 out enb p_mid vdd pmos_rvt nfin=1 l=20n $ minimum, matches N1",
 "N4 p_mid in vdd vdd pmos_rvt nfin=1 l=20n $ minimum, matches N2",
],["n_mid","p_mid"])
sub("dly_line_inv","in out vdd vss",[
 "N1 out in vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N2 out in vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
],[])
sub("dly_line_nand2","a b out vdd vss",[
 "N1 out a stack vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N2 stack b vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N3 out a vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N4 out b vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
],["stack"])
sub("dly_line_nand3","a b c out vdd vss",[
 "N1 out a stack1 vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N2 stack1 b stack2 vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N3 stack2 c vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N4 out a vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N5 out b vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N6 out c vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
],["stack1","stack2"])
sub("dly_line_nor2","a b out vdd vss",[
 "N1 out a vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N2 out b vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N3 stack a vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N4 out b stack vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
],["stack"])
sub("dly_line_nor3","a b c out vdd vss",[
 "N1 out a vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N2 out b vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N3 out c vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N4 stack1 a vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N5 stack2 b stack1 vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N6 out c stack2 vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
],["stack1","stack2"])
sub("dly_line_aoi21","a1 a2 b out vdd vss",[
 "N1 out a1 stack vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N2 stack a2 vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N3 out b vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N4 pull a1 vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N5 pull a2 vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N6 out b pull vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
],["stack","pull"])
sub("dly_line_oai21","a1 a2 b out vdd vss",[
 "N1 out b stack vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N2 stack a1 vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N3 stack a2 vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N4 out b vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N5 pull a1 vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
 "N6 out a2 pull vdd pmos_rvt nfin=1 l=20n $ static decode, minimum",
],["stack","pull"])

top=[]; nets=[]
def net(n):
    if n not in nets: nets.append(n)
top.append(".subckt dly_line clk code7 code6 code5 code4 code3 code2 code1 code0 ck ckb vdd vss")
top.append("")
top.append("* COARSE CHAIN")
top.append("* The input stage is a copy of the others, so tap0 has the same edge as every later tap.")
top.append("Xstage_in clk tap0 vdd vss dly_line_stage"); net("tap0")
for i in range(32):
    top.append(f"Xstage{i} tap{i} tap{i+1} vdd vss dly_line_stage"); net(f"tap{i+1}")
top.append("* Dummy gates give tap0 and tap32 the load of the inner taps.")
top.append(f"Nd1 vss tap0 vss vss nmos_rvt nfin=1 l=20n $ stands in for the missing mux B input")
top.append(f"Nd2 vdd tap0 vdd vdd pmos_rvt nfin=1 l=20n $ stands in for the missing mux B input")
top.append(f"Nd3 vss tap32 vss vss nmos_rvt nfin={1+S['stage_n']} l=20n $ stands in for the mux A input and a next stage")
top.append(f"Nd4 vdd tap32 vdd vdd pmos_rvt nfin={1+S['stage_p']} l=20n $ stands in for the mux A input and a next stage")
top.append("")
top.append("* CODE DECODE")
for b in range(8):
    top.append(f"Xcode_inv{b} code{b} code_b{b} vdd vss dly_line_inv"); net(f"code_b{b}")
top.append("* One of eight within a group (code5 to code3)")
for j in range(8):
    lit=[f"code{5-k}" if (j>>(2-k))&1 else f"code_b{5-k}" for k in range(3)]
    top.append(f"Xoct_nand{j} {lit[0]} {lit[1]} {lit[2]} octb{j} vdd vss dly_line_nand3")
    top.append(f"Xoct_inv{j} octb{j} oct{j} vdd vss dly_line_inv"); net(f"octb{j}"); net(f"oct{j}")
top.append("* One of four groups (code7 and code6)")
for g in range(4):
    lit=[f"code{7-k}" if (g>>(1-k))&1 else f"code_b{7-k}" for k in range(2)]
    top.append(f"Xquad_nand{g} {lit[0]} {lit[1]} quadb{g} vdd vss dly_line_nand2")
    top.append(f"Xquad_inv{g} quadb{g} quad{g} vdd vss dly_line_inv"); net(f"quadb{g}"); net(f"quad{g}")
top.append("* Thermometer of the fine weight (code2 to code0), therm_u high when the weight exceeds u")
top.append("Xtherm_gate0 code2 code1 code0 thermb0 vdd vss dly_line_nor3")
top.append("Xtherm_gate1 code2 code1 thermb1 vdd vss dly_line_nor2")
top.append("Xtherm_gate2 code1 code0 code2 thermb2 vdd vss dly_line_aoi21")
top.append("Xtherm_gate3 code2 thermb3 vdd vss dly_line_inv")
top.append("Xtherm_gate4 code1 code0 code2 thermb4 vdd vss dly_line_oai21")
top.append("Xtherm_gate5 code2 code1 thermb5 vdd vss dly_line_nand2")
top.append("Xtherm_gate6 code2 code1 code0 thermb6 vdd vss dly_line_nand3")
for u in range(7):
    top.append(f"Xtherm_inv{u} thermb{u} therm{u} vdd vss dly_line_inv"); net(f"thermb{u}"); net(f"therm{u}")
top.append("")
top.append("* TAP MUXES")
top.append("* Mux A takes tap n and mux B tap n+1. Both are two levels of tristate inverters with identical loads.")
for side,off in (("a",0),("b",1)):
    for g in range(4):
        for j in range(8):
            i=8*g+j+off
            top.append(f"Xmux_{side}{8*g+j} tap{i} {side}_grp{g} oct{j} octb{j} vdd vss dly_line_tinv")
        net(f"{side}_grp{g}")
    for g in range(4):
        top.append(f"Xsel_{side}{g} {side}_grp{g} mux_{side} quad{g} quadb{g} vdd vss dly_line_tinv")
    net(f"mux_{side}")
top.append("")
top.append("* INTERPOLATOR INPUTS")
top.append("* Each mux is buffered and its output loaded with gate capacitance, so the interpolator inputs are slow")
top.append("* ramps of at least 1.5 tap spacings. The buffer also keeps the blend node from kicking back into the mux.")
for side in ("a","b"):
    top.append(f"N0 ramp_{side} mux_{side} vss vss nmos_rvt nfin={S['rampbuf']} l=20n $ sets the ramp with the load below")
    top.append(f"N0 ramp_{side} mux_{side} vdd vdd pmos_rvt nfin={S['rampbuf']} l=20n $ sets the ramp with the load below")
    top.append(f"N0 vss ramp_{side} vss vss nmos_rvt nfin={S['slow']} l=20n $ ramp load, sized from the ss and ff runs")
    top.append(f"N0 vdd ramp_{side} vdd vdd pmos_rvt nfin={S['slow']} l=20n $ ramp load, sized from the ss and ff runs")
    net(f"ramp_{side}")
top.append("")
top.append("* INTERPOLATOR")
top.append("* Unit u drives from mux B when the weight exceeds u. Unit 7 always drives from mux A, and its mux B half is")
top.append("* kept off so that both muxes see eight inputs.")
for u in range(7):
    top.append(f"Xblend_a{u} ramp_a blend thermb{u} therm{u} vdd vss dly_line_tinv")
    top.append(f"Xblend_b{u} ramp_b blend therm{u} thermb{u} vdd vss dly_line_tinv")
top.append("Xblend_a7 ramp_a blend vdd vss vdd vss dly_line_tinv")
top.append("Xblend_b7 ramp_b blend vss vdd vdd vss dly_line_tinv")
net("blend")
top.append("")
top.append("* OUTPUT DRIVERS")
top.append(f"N1 mid blend vss vss nmos_rvt nfin={S['buf1']} l=20n $ restores the slow blended edge")
top.append(f"N2 mid blend vdd vdd pmos_rvt nfin={S['buf1p']} l=20n $ one fin more than the NMOS puts the threshold at mid-rail on the slow blend edge")
net("mid")
top.append(f"N3 ckb_pre mid vss vss nmos_rvt nfin={S['pre']} l=20n $ drives the ckb driver gates")
top.append(f"N4 ckb_pre mid vdd vdd pmos_rvt nfin={S['prep']} l=20n $ drives the ckb driver gates, PMOS a fin stronger")
top.append("* The ck branch passes mid through an always-on transmission gate sized to match the delay of the ckb inverter.")
top.append(f"N5 mid vdd ck_pre vss nmos_rvt nfin={S['tg']} l=20n $ matches the inverter delay of the ckb branch")
top.append(f"N6 mid vss ck_pre vdd pmos_rvt nfin={S['tg']} l=20n $ matches the inverter delay of the ckb branch")
net("ckb_pre"); net("ck_pre")
top.append(f"N7 ck_pre ckb_pre vss vss nmos_rvt nfin={S['cross']} l=20n $ weak cross-coupling pulls the two branches into step")
top.append(f"N8 ck_pre ckb_pre vdd vdd pmos_rvt nfin={S['cross']} l=20n $ weak cross-coupling")
top.append(f"N9 ckb_pre ck_pre vss vss nmos_rvt nfin={S['cross']} l=20n $ weak cross-coupling")
top.append(f"N10 ckb_pre ck_pre vdd vdd pmos_rvt nfin={S['cross']} l=20n $ weak cross-coupling")
top.append(f"N11 ckb ckb_pre vss vss nmos_rvt nfin={S['fin_n']} l=20n $ 56 fF of lane clock pins plus wire")
top.append(f"N12 ckb ckb_pre vdd vdd pmos_rvt nfin={S['fin_pb']} l=20n $ 56 fF, sized with the NMOS to meet ck within 2 ps on both edges")
top.append(f"N13 ck ck_pre vss vss nmos_rvt nfin={S['fin_n']} l=20n $ matches the ckb driver")
top.append(f"N14 ck ck_pre vdd vdd pmos_rvt nfin={S['fin_p']} l=20n $ 56 fF, stronger than the ckb PMOS because the transmission gate gives ck_pre a slower edge")
top.append("")
top.append("* WIRE LOADS")
top.extend(W(n) for n in nets)
top.append("")
top.append(".ends dly_line")
k=0
for i,l in enumerate(top):
    if l.startswith('N') and not l.startswith('Nd'):
        k+=1; top[i]='N%d'%k+l[l.index(' '):]
HEADER = "* Generated by circuits/dly_line.py (python3 circuits/dly_line.py > circuits/dly_line.sp). Edit the generator, not this file."
sys.stdout.write(HEADER + "\n" + "\n".join(top) + "\n\n" + "\n".join(out))
