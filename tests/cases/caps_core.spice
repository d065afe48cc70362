* Hand-written case for layout/caps.py: a flat netlist in the form signoff extract writes.
* Known answer: C_ip = 10 + 2 + 1 = 13 fF, C_in = 11 + 2 = 13 fF, C_qp = 12 fF + 1 fF = 13 fF
* (the last written in two lines), C_qn = 0.0125 pF = 12.5 fF; a side I = 13, Q = 12.75 fF.
.subckt wq_core vdd vss en ip in qp qn
X0 ip in xs1_tg vss sg13_lv_nmos w=3u l=0.13u
Cw0 ip vss 1e-14
Cw1 in vss 11f
Cw2 ip in 2.0e-15
Cw3 qp vss 12f
Cw4 ip xs1_tc 1f
Cw5 qp
+ xs2_tc 1e-15
Cw6 qn vss 0.0125p
Cw7 vdd vss 5f
.ends wq_core
