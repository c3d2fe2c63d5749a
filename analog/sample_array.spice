* housnap sample array

.subckt sample_array rail bus vrst track0 track1 track2 track3 track4 track5 track6 track7 track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 bus_rst bus_rst_b vddh vss

* hold bank
xbank rail hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 track0 track1 track2 track3 track4 track5 track6 track7 track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7 vddh vss hold_bank

* readout mux
xmux hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 bus_rst bus_rst_b vrst bus vddh vss readout_mux

.ends sample_array
