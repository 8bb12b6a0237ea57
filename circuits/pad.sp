.subckt pad pad vddq vss

* ESD CLAMPS
Nclamp_n pad vss vss vss nmos_rvt nfin=200 l=20n $ gate-off clamp to vss, wide for ESD current, 2.3 fF
Nclamp_p pad vddq vddq vddq pmos_rvt nfin=200 l=20n $ gate-off clamp to vddq, wide for ESD current, 2.2 fF

* PAD METAL
* Trimmed so that the pad totals 150 fF at tt and 0.12 V, clamps included (.ac at 1 GHz).
Cpad pad vss {145.5f*cspread}
.ends
