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

* End dummies on the rail
* The hold capacitors at each end match the outer cells' surroundings. On the rail they add 2 pF of local charge,
* so the charge that a switch returns to the rail at turn-off no longer depends on how many neighbours track.
Xend_low rail vss cap_cmim w=25.82u l=25.82u
Xend_high rail vss cap_cmim w=25.82u l=25.82u
.ends hold_bank
