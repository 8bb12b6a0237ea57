* Behavioural stand-ins for lane bring-up only. Never used by a signoff bench.

.subckt pad pad vddq vss
C1 pad vss 150f
.ends

.subckt odt pad en pd5 pd4 pd3 pd2 pd1 pd0 vdd vss
B1 pad vss I = v(en,vss) > 0.35 ? v(pad,vss)/40 : 0
.ends

.subckt txleg din_pu din_pd pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss
Bup vddq pad I = (v(din_pu,vss) > 0.35 && v(en,vss) > 0.35) ? v(vddq,pad) * (0.6 + 0.013*(32*(v(pu5)>0.35) + 16*(v(pu4)>0.35) + 8*(v(pu3)>0.35) + 4*(v(pu2)>0.35) + 2*(v(pu1)>0.35) + (v(pu0)>0.35))) / 240 : 0
Bdn pad vss I = (v(din_pd,vss) > 0.35 && v(en,vss) > 0.35) ? v(pad,vss) * (0.6 + 0.013*(32*(v(pd5)>0.35) + 16*(v(pd4)>0.35) + 8*(v(pd3)>0.35) + 4*(v(pd2)>0.35) + 2*(v(pd1)>0.35) + (v(pd0)>0.35))) / 240 : 0
.ends

.subckt txdrv din pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 seg_en5 seg_en4 seg_en3 seg_en2 seg_en1 seg_en0 oe pad vdd vddq vss
Bdrv pad vss I = v(oe,vss) > 0.35 ? (v(pad,vss) - (v(din,vss) > 0.35 ? v(vddq,vss) : 0)) / 40 : 0
C1 pad vss 20f
.ends

.subckt slicer inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 cal q qb vdd vss
C1 inp vss 1f
.ends
