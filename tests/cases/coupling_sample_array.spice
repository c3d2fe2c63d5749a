* sample_array, a small made-up extraction for the coupling tests
.subckt sample_array rail bus vrst track0 track1 track2 track3 track4 track5 track6 track7 track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 bus_rst bus_rst_b vddh vss
X0 hold0 xbank_xcell0_xswitch_gate rail vss sg13_hv_nmos w=20u l=0.45u ng=4
X1 xbank_xcell0_xswitch_top xbank_xcell0_xswitch_bottom cap_cmim w=16.33u l=16.33u
X2 bus sel0 hold0 vss sg13_hv_nmos w=0.5u l=0.45u
X3 hold1 xbank_xcell1_xswitch_gate rail vss sg13_hv_nmos w=20u l=0.45u ng=4
X4 xbank_xcell1_xswitch_top xbank_xcell1_xswitch_bottom cap_cmim w=16.33u l=16.33u
X5 bus sel1 hold1 vss sg13_hv_nmos w=0.5u l=0.45u
X6 hold2 xbank_xcell2_xswitch_gate rail vss sg13_hv_nmos w=20u l=0.45u ng=4
X7 xbank_xcell2_xswitch_top xbank_xcell2_xswitch_bottom cap_cmim w=16.33u l=16.33u
X8 bus sel2 hold2 vss sg13_hv_nmos w=0.5u l=0.45u
X9 hold3 xbank_xcell3_xswitch_gate rail vss sg13_hv_nmos w=20u l=0.45u ng=4
X10 xbank_xcell3_xswitch_top xbank_xcell3_xswitch_bottom cap_cmim w=16.33u l=16.33u
X11 bus sel3 hold3 vss sg13_hv_nmos w=0.5u l=0.45u
X12 hold4 xbank_xcell4_xswitch_gate rail vss sg13_hv_nmos w=20u l=0.45u ng=4
X13 xbank_xcell4_xswitch_top xbank_xcell4_xswitch_bottom cap_cmim w=16.33u l=16.33u
X14 bus sel4 hold4 vss sg13_hv_nmos w=0.5u l=0.45u
X15 hold5 xbank_xcell5_xswitch_gate rail vss sg13_hv_nmos w=20u l=0.45u ng=4
X16 xbank_xcell5_xswitch_top xbank_xcell5_xswitch_bottom cap_cmim w=16.33u l=16.33u
X17 bus sel5 hold5 vss sg13_hv_nmos w=0.5u l=0.45u
X18 hold6 xbank_xcell6_xswitch_gate rail vss sg13_hv_nmos w=20u l=0.45u ng=4
X19 xbank_xcell6_xswitch_top xbank_xcell6_xswitch_bottom cap_cmim w=16.33u l=16.33u
X20 bus sel6 hold6 vss sg13_hv_nmos w=0.5u l=0.45u
X21 hold7 xbank_xcell7_xswitch_gate rail vss sg13_hv_nmos w=20u l=0.45u ng=4
X22 xbank_xcell7_xswitch_top xbank_xcell7_xswitch_bottom cap_cmim w=16.33u l=16.33u
X23 bus sel7 hold7 vss sg13_hv_nmos w=0.5u l=0.45u
Cw0 hold3 track4 60a
Cw1 track4 hold3 4e-17
Cw2 hold3 xbank_xcell5_xswitch_gate 0.05f
Cw3 hold3 xbank_xcell4_xswitch_top 2e-17
Cw4 hold3 xbank_xcell6_xswitch_bottom 1e-16 $ **FLOATING
Cw5 hold3 sel5 6e-17
Cw6 hold3 track2 2e-16
Cw7 hold3 track3 3e-16
Cw8 hold3 vss 1e-14
Cw9 hold0 track1 4e-17
Cw10 hold0 vss 5f
Cw11 hold7 track6 5e-16
Cw12 hold7 vss 5f
Cw13 track4 vss 1e-15
Cw14 hold3 track_b5
+ 1e-17
Cw15 hold3 hold5 3e-17
Cw16 hold1 hold3 7e-17
Cw17 hold0 rail 1.2f
Cw18 hold3 rail 1.5f
Cw19 rail hold7 2.1f
.ends sample_array
