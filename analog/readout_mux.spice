* Readout mux
.subckt readout_mux hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 bus_rst bus_rst_b vrst bus vddh vss

* Cell selects
* NMOS W 0.5 um halves the VDDH-dependent channel charge of a 1 um gate and still settles in 1 ns
* PMOS W 1.5 um stays off over most of the range, so its overlap alone must cancel the NMOS channel charge
* The PMOS width is the null of the bus value's VDDH shift at a 0.9 V cell
Xsel_n0 bus sel0 hold0 vss sg13_hv_nmos w=0.5u l=0.45u
Xsel_p0 bus sel_b0 hold0 vddh sg13_hv_pmos w=1.5u l=0.45u
Xsel_n1 bus sel1 hold1 vss sg13_hv_nmos w=0.5u l=0.45u
Xsel_p1 bus sel_b1 hold1 vddh sg13_hv_pmos w=1.5u l=0.45u
Xsel_n2 bus sel2 hold2 vss sg13_hv_nmos w=0.5u l=0.45u
Xsel_p2 bus sel_b2 hold2 vddh sg13_hv_pmos w=1.5u l=0.45u
Xsel_n3 bus sel3 hold3 vss sg13_hv_nmos w=0.5u l=0.45u
Xsel_p3 bus sel_b3 hold3 vddh sg13_hv_pmos w=1.5u l=0.45u
Xsel_n4 bus sel4 hold4 vss sg13_hv_nmos w=0.5u l=0.45u
Xsel_p4 bus sel_b4 hold4 vddh sg13_hv_pmos w=1.5u l=0.45u
Xsel_n5 bus sel5 hold5 vss sg13_hv_nmos w=0.5u l=0.45u
Xsel_p5 bus sel_b5 hold5 vddh sg13_hv_pmos w=1.5u l=0.45u
Xsel_n6 bus sel6 hold6 vss sg13_hv_nmos w=0.5u l=0.45u
Xsel_p6 bus sel_b6 hold6 vddh sg13_hv_pmos w=1.5u l=0.45u
Xsel_n7 bus sel7 hold7 vss sg13_hv_nmos w=0.5u l=0.45u
Xsel_p7 bus sel_b7 hold7 vddh sg13_hv_pmos w=1.5u l=0.45u

* Bus reset
* W 0.5 um each resets 40 fF to 0.1 mV in well under the two reset cycles
Xreset_n bus bus_rst vrst vss sg13_hv_nmos w=0.5u l=0.45u
Xreset_p bus bus_rst_b vrst vddh sg13_hv_pmos w=0.5u l=0.45u

.ends readout_mux
