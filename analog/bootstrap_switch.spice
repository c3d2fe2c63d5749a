* Bootstrapped sampling switch
.subckt bootstrap_switch rail hold track track_b vddh vss

* Sampling device
* W 20 um keeps the track time constant near 120 ohm x 1 pF with the 322 ohm*um series resistance
Xmain hold gate rail vss sg13_hv_nmos w=20u l=0.45u ng=4

* Pedestal dummy
* Drive the dummy from pgate, which rises only after the gate has fallen. Driven from track_b it
* turned on before the hold node opened and took most of its charge from the rail.
* W 7 um balances the held value's VDDH slope at 0.5 and 1.3 V at tt
Xdummy hold pgate hold vss sg13_hv_nmos w=7u l=0.45u ng=2

* Boost capacitor
* 0.4 pF gives about 0.8 VDDH of boost against 0.1 pF on the gate
Xboost top bottom cap_cmim w=16.33u l=16.33u

* Recharge during hold
* Well on top because top rises to VDDH above the rail while tracking
* 2 um recharges 0.4 pF in a few ns
Xcharge top gate vddh top sg13_hv_pmos w=2u l=0.45u
* 2 um pulls bottom from the rail to VSS within the gate's fall
Xbottom_reset bottom track_b vss vss sg13_hv_nmos w=2u l=0.45u

* Connect the capacitor while tracking
* 6 um charges the gate from top in about 100 ps
Xtop_switch gate pgate top top sg13_hv_pmos w=6u l=0.45u ng=2
* 4 um holds bottom on the rail with the boosted gate
Xbottom_switch bottom gate rail vss sg13_hv_nmos w=4u l=0.45u
* Lift bottom with track, before the gate rises, so it never floats below VSS.
* 0.6 um stays weaker than pgate_low, so top_switch conducts before top rises.
Xbottom_early bottom track rail vss sg13_hv_nmos w=0.6u l=0.45u
* 1 um only charges pgate's gate load
Xpgate_high pgate gate top top sg13_hv_pmos w=1u l=0.45u

* Start the boost from bottom
* pgate follows bottom, so the top switch never sees more than VDDH across its oxide.
* 2 um still pulls pgate down ahead of bottom's rise. Keep it narrow: track rises about 250 ps before track_b
* falls, and at 3 um pgate_low emptied pgate into bottom in that overlap and lifted top 4.05 V above the held gate.
* At 1.5 um the slower boost cost 0.03 to 0.04 mV of settling in 1 ns.
Xpgate_low pgate track bottom vss sg13_hv_nmos w=2u l=0.45u

* Discharge the gate in hold
* Cascode at VDDH holds the pull-down below VDDH while the gate sits at VDDH plus the rail.
* 4 um each sets the gate's fall, which sets the charge split at the sample
Xgate_cascode gate vddh middle vss sg13_hv_nmos w=4u l=0.45u
Xgate_off middle track_b vss vss sg13_hv_nmos w=4u l=0.45u
.ends bootstrap_switch
