* Ramp generator
.subckt ramp_generator iref nbias ramp vrst ramp_rst ramp_rst_b vddh vss

* Reference stack
* The upper diode sets the gate of the bias cascode, so that the bias branch copies the reference at its own drain voltage.
xreftop iref iref nbias vss sg13_hv_nmos w=21u l=4u ng=3 ; same as xref, one Vgs above it
xref nbias nbias vss vss sg13_hv_nmos w=21u l=4u ng=3 ; 84 um2 for flicker noise, 0.15 V overdrive at 5 uA

* Ramp sink
xsink tail nbias vss vss sg13_hv_nmos w=10.24u l=4u ng=2 ; 2.36 uA from 5 uA at 0.26 V drain, 41 um2
xcascode ramp vcasc tail vss sg13_hv_nmos w=20u l=1u ng=4 ; wide and short for 0.11 V saturation voltage

* Bias branch
xbiasn pdrain nbias vss vss sg13_hv_nmos w=10.5u l=4u ng=2 ; half of xref, 2.5 uA
xbiasc pbias iref pdrain vss sg13_hv_nmos w=10.5u l=4u ng=2 ; cascode keeps the branch off VDDH
xbiasp pbias pbias vddh vddh sg13_hv_pmos w=4u l=4u ng=1 ; long channel for mirror accuracy

* Cascode gate
xcascp vcasc pbias vddh vddh sg13_hv_pmos w=4u l=4u ng=1 ; copies 2.5 uA
xcascn vcasc vcasc vss vss sg13_hv_nmos w=1u l=2.4u ng=1 ; narrow diode puts the sink drain 0.1 V above its saturation voltage

* Ramp capacitor
xcap1 ramp vss cap_cmim w=51.6u l=51.6u ; 4 pF each, 8 pF in all
xcap2 ramp vss cap_cmim w=51.6u l=51.6u ; 4 pF each, 8 pF in all

* Reset gate
* The sink keeps running through the gate during reset, so the mirror never restarts.
xresetn ramp ramp_rst vrst vss sg13_hv_nmos w=4u l=0.45u ng=1 ; about 0.7 kohm with the PMOS, 1.6 mV drop at 2.4 uA
xresetp ramp ramp_rst_b vrst vddh sg13_hv_pmos w=8u l=0.45u ng=2 ; cancels over half of the NMOS's release kick, and carries under 5 % of the reset at VRST

* Wire loads
xwire_ramp ramp vss cparasitic c=20f
xwire_nbias nbias vss cparasitic c=10f
.ends ramp_generator
