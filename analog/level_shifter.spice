* Level shifter
.subckt level_shifter in in_b out out_b vddh vss

* Pull-downs
* W 12 um because 1.08 V of gate drive must beat the loads at ss, -40 C and VDDH 3.6 V
Xpull_set latch_b in vss vss sg13_hv_nmos w=12u l=0.45u ng=4
Xpull_reset latch in_b vss vss sg13_hv_nmos w=12u l=0.45u ng=4

* Cross-coupled loads
* W 0.9 um keeps the pull-down ratio at 13, three times the ratio where the crossing stalls
Xload_set latch_b latch vddh vddh sg13_hv_pmos w=0.9u l=0.45u
Xload_reset latch latch_b vddh vddh sg13_hv_pmos w=0.9u l=0.45u

* Output buffer
* out is one inverter from latch_b, so its rising edge follows a pull-down directly.
* W 1.5 um and 3 um drive the 50 fF of switch control gates in about 150 ps
Xout_n out latch_b vss vss sg13_hv_nmos w=1.5u l=0.45u
Xout_p out latch_b vddh vddh sg13_hv_pmos w=3u l=0.45u
* out_b is the NOR of latch and out
* As an inverter from latch, whose rise waits for its weak load, out_b fell 250 ps after out rose, and a joining
* cell's gate discharge held its boosted gate down meanwhile. Through out it falls one gate after out rises, and it
* rises only after out falls, so a cell opens once its track phase has ended. Series PMOS 8 um each.
Xout_b_n out_b latch vss vss sg13_hv_nmos w=1.5u l=0.45u
Xout_b_out out_b out vss vss sg13_hv_nmos w=3u l=0.45u
Xout_b_p_out out_b_mid out vddh vddh sg13_hv_pmos w=8u l=0.45u
Xout_b_p out_b latch out_b_mid vddh sg13_hv_pmos w=8u l=0.45u
.ends level_shifter
