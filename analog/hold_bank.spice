* Hold bank
.subckt hold_bank rail hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7
+ track0 track1 track2 track3 track4 track5 track6 track7
+ track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7 vddh vss
Xcell0 rail hold0 track0 track_b0 vddh vss hold_cell
Xcell1 rail hold1 track1 track_b1 vddh vss hold_cell
Xcell2 rail hold2 track2 track_b2 vddh vss hold_cell
Xcell3 rail hold3 track3 track_b3 vddh vss hold_cell
Xcell4 rail hold4 track4 track_b4 vddh vss hold_cell
Xcell5 rail hold5 track5 track_b5 vddh vss hold_cell
Xcell6 rail hold6 track6 track_b6 vddh vss hold_cell
Xcell7 rail hold7 track7 track_b7 vddh vss hold_cell

* Rail charge
* Local charge on the rail, so that the charge a switch returns to the rail at turn-off no longer depends on how
* many neighbours track. One cap_cmim at each end, at the hold capacitor's 25.82 um height and 1.5 fF/um2.
* rail_charge is the capacitance on each side and must equal RAIL_CHARGE_PF in layout/sample_array.py.
.param rail_charge=1.5p
Xend_low rail vss cap_cmim w={rail_charge/(1.5m*25.82u)} l=25.82u
Xend_high rail vss cap_cmim w={rail_charge/(1.5m*25.82u)} l=25.82u

* The layout's dummies next to cells 0 and 7 (a hold capacitor on each side, a boost capacitor east of cell 7)
* have both plates on VSS. They hold no charge and LVS drops them as shorted, so they are not listed here.
.ends hold_bank
