* Sample array drivers

* Each control of the array comes from its 1.2 V source through 50 ohm into the kit's buffer and inverter, and
* through its own level shifter onto the array's pin, as in the analog top. The deck gives the sources.

* track phases
Rphase0 phase0_source phase0_pin 50
Xphase0_buf phase0 phase0_pin vddl vss sg13g2_buf_1
Xphase0_inv phase0_b phase0_pin vddl vss sg13g2_inv_1
Xshift_track0 phase0 phase0_b track0 track_b0 vddh vss level_shifter
Rphase1 phase1_source phase1_pin 50
Xphase1_buf phase1 phase1_pin vddl vss sg13g2_buf_1
Xphase1_inv phase1_b phase1_pin vddl vss sg13g2_inv_1
Xshift_track1 phase1 phase1_b track1 track_b1 vddh vss level_shifter
Rphase2 phase2_source phase2_pin 50
Xphase2_buf phase2 phase2_pin vddl vss sg13g2_buf_1
Xphase2_inv phase2_b phase2_pin vddl vss sg13g2_inv_1
Xshift_track2 phase2 phase2_b track2 track_b2 vddh vss level_shifter
Rphase3 phase3_source phase3_pin 50
Xphase3_buf phase3 phase3_pin vddl vss sg13g2_buf_1
Xphase3_inv phase3_b phase3_pin vddl vss sg13g2_inv_1
Xshift_track3 phase3 phase3_b track3 track_b3 vddh vss level_shifter
Rphase4 phase4_source phase4_pin 50
Xphase4_buf phase4 phase4_pin vddl vss sg13g2_buf_1
Xphase4_inv phase4_b phase4_pin vddl vss sg13g2_inv_1
Xshift_track4 phase4 phase4_b track4 track_b4 vddh vss level_shifter
Rphase5 phase5_source phase5_pin 50
Xphase5_buf phase5 phase5_pin vddl vss sg13g2_buf_1
Xphase5_inv phase5_b phase5_pin vddl vss sg13g2_inv_1
Xshift_track5 phase5 phase5_b track5 track_b5 vddh vss level_shifter
Rphase6 phase6_source phase6_pin 50
Xphase6_buf phase6 phase6_pin vddl vss sg13g2_buf_1
Xphase6_inv phase6_b phase6_pin vddl vss sg13g2_inv_1
Xshift_track6 phase6 phase6_b track6 track_b6 vddh vss level_shifter
Rphase7 phase7_source phase7_pin 50
Xphase7_buf phase7 phase7_pin vddl vss sg13g2_buf_1
Xphase7_inv phase7_b phase7_pin vddl vss sg13g2_inv_1
Xshift_track7 phase7 phase7_b track7 track_b7 vddh vss level_shifter

* cell selects
Rsel0 sel0_source sel0_pin 50
Xsel0_buf sel0_in sel0_pin vddl vss sg13g2_buf_1
Xsel0_inv sel0_in_b sel0_pin vddl vss sg13g2_inv_1
Xshift_sel0 sel0_in sel0_in_b sel0 sel_b0 vddh vss level_shifter
Rsel1 sel1_source sel1_pin 50
Xsel1_buf sel1_in sel1_pin vddl vss sg13g2_buf_1
Xsel1_inv sel1_in_b sel1_pin vddl vss sg13g2_inv_1
Xshift_sel1 sel1_in sel1_in_b sel1 sel_b1 vddh vss level_shifter
Rsel2 sel2_source sel2_pin 50
Xsel2_buf sel2_in sel2_pin vddl vss sg13g2_buf_1
Xsel2_inv sel2_in_b sel2_pin vddl vss sg13g2_inv_1
Xshift_sel2 sel2_in sel2_in_b sel2 sel_b2 vddh vss level_shifter
Rsel3 sel3_source sel3_pin 50
Xsel3_buf sel3_in sel3_pin vddl vss sg13g2_buf_1
Xsel3_inv sel3_in_b sel3_pin vddl vss sg13g2_inv_1
Xshift_sel3 sel3_in sel3_in_b sel3 sel_b3 vddh vss level_shifter
Rsel4 sel4_source sel4_pin 50
Xsel4_buf sel4_in sel4_pin vddl vss sg13g2_buf_1
Xsel4_inv sel4_in_b sel4_pin vddl vss sg13g2_inv_1
Xshift_sel4 sel4_in sel4_in_b sel4 sel_b4 vddh vss level_shifter
Rsel5 sel5_source sel5_pin 50
Xsel5_buf sel5_in sel5_pin vddl vss sg13g2_buf_1
Xsel5_inv sel5_in_b sel5_pin vddl vss sg13g2_inv_1
Xshift_sel5 sel5_in sel5_in_b sel5 sel_b5 vddh vss level_shifter
Rsel6 sel6_source sel6_pin 50
Xsel6_buf sel6_in sel6_pin vddl vss sg13g2_buf_1
Xsel6_inv sel6_in_b sel6_pin vddl vss sg13g2_inv_1
Xshift_sel6 sel6_in sel6_in_b sel6 sel_b6 vddh vss level_shifter
Rsel7 sel7_source sel7_pin 50
Xsel7_buf sel7_in sel7_pin vddl vss sg13g2_buf_1
Xsel7_inv sel7_in_b sel7_pin vddl vss sg13g2_inv_1
Xshift_sel7 sel7_in sel7_in_b sel7 sel_b7 vddh vss level_shifter

* bus reset
Rbus_rst bus_rst_source bus_rst_pin 50
Xbus_rst_buf bus_rst_in bus_rst_pin vddl vss sg13g2_buf_1
Xbus_rst_inv bus_rst_in_b bus_rst_pin vddl vss sg13g2_inv_1
Xshift_bus_rst bus_rst_in bus_rst_in_b bus_rst bus_rst_b vddh vss level_shifter

