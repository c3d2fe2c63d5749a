* housnap analog top

.subckt housnap_analog rail iref vrst comp_out phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase_b0 phase_b1 phase_b2 phase_b3 phase_b4 phase_b5 phase_b6 phase_b7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 bus_rst bus_rst_b ramp_rst ramp_rst_b vddh vddl vss

* track shifters
xshift_track0 phase0 phase_b0 track0 track_b0 vddh vss level_shifter
xshift_track1 phase1 phase_b1 track1 track_b1 vddh vss level_shifter
xshift_track2 phase2 phase_b2 track2 track_b2 vddh vss level_shifter
xshift_track3 phase3 phase_b3 track3 track_b3 vddh vss level_shifter
xshift_track4 phase4 phase_b4 track4 track_b4 vddh vss level_shifter
xshift_track5 phase5 phase_b5 track5 track_b5 vddh vss level_shifter
xshift_track6 phase6 phase_b6 track6 track_b6 vddh vss level_shifter
xshift_track7 phase7 phase_b7 track7 track_b7 vddh vss level_shifter

* select shifters
xshift_sel0 sel0 sel_b0 sel_h0 sel_hb0 vddh vss level_shifter
xshift_sel1 sel1 sel_b1 sel_h1 sel_hb1 vddh vss level_shifter
xshift_sel2 sel2 sel_b2 sel_h2 sel_hb2 vddh vss level_shifter
xshift_sel3 sel3 sel_b3 sel_h3 sel_hb3 vddh vss level_shifter
xshift_sel4 sel4 sel_b4 sel_h4 sel_hb4 vddh vss level_shifter
xshift_sel5 sel5 sel_b5 sel_h5 sel_hb5 vddh vss level_shifter
xshift_sel6 sel6 sel_b6 sel_h6 sel_hb6 vddh vss level_shifter
xshift_sel7 sel7 sel_b7 sel_h7 sel_hb7 vddh vss level_shifter

* reset shifters
xshift_bus bus_rst bus_rst_b bus_rst_h bus_rst_hb vddh vss level_shifter
xshift_ramp ramp_rst ramp_rst_b ramp_rst_h ramp_rst_hb vddh vss level_shifter

* sampler and mux
xarray rail bus vrst track0 track1 track2 track3 track4 track5 track6 track7 track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7
+ sel_h0 sel_h1 sel_h2 sel_h3 sel_h4 sel_h5 sel_h6 sel_h7 sel_hb0 sel_hb1 sel_hb2 sel_hb3 sel_hb4 sel_hb5 sel_hb6 sel_hb7 bus_rst_h bus_rst_hb vddh vss sample_array

* ramp and comparator
xramp iref nbias ramp vrst ramp_rst_h ramp_rst_hb vddh vss ramp_generator
xcomp bus ramp nbias comp_out vddh vddl vss comparator

* wire loads
xwire_rail rail vss cparasitic c=100f
xwire_ramp ramp vss cparasitic c=30f
xwire_bias nbias vss cparasitic c=20f
xwire_comp comp_out vss cparasitic c=5f

.ends housnap_analog
