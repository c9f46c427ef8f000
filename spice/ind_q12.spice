* ind_q12: lumped inductor, Q of 12 at 2.44 GHz
.subckt ind_q12 p n l=1n
* series loss sized for Q = 12 at f0 and kept at DC, so the feed's DC drop is counted too
Lmain p mid {l}
Rloss mid n {2*3.14159265*2.44e9*l/12}
.ends ind_q12
