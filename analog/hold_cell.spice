* Hold cell
.subckt hold_cell rail hold track track_b vddh vss
Xswitch rail hold track track_b vddh vss bootstrap_switch

* Hold capacitor
* 25.82 um square gives 1 pF at 1.5 fF/um2
Xhold hold vss cap_cmim w=25.82u l=25.82u
.ends hold_cell
