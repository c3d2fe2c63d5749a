* Ramp comparator
.subckt comparator bus ramp nbias out vddh vddl vss

* Bias from the ramp generator
xbiasn pbias nbias vss vss sg13_hv_nmos w=21u l=8u ng=3 ; 2.5 uA, long channel to hold the bias against VDDH
xbiasp pbias pbias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 ; PMOS master for the tail and second stage
xcascn pcasc nbias vss vss sg13_hv_nmos w=4.2u l=4u ng=1 ; 1 uA
xcascp pcasc pcasc vddh vddh sg13_hv_pmos w=1u l=5u ng=1 ; weak diode puts the tail 0.05 V above saturation at slow_cold

* Tail
* The tail is cascoded so that its current does not move with the input level or VDDH.
xtail tail pbias vddh vddh sg13_hv_pmos w=25.6u l=2u ng=4 ; 16 uA, wide for 0.23 V saturation voltage
xtailc common pcasc tail vddh sg13_hv_pmos w=25.6u l=1u ng=4 ; leaves headroom for a 1.3 V input at 3.0 V

* Input pair
* Each well is tied to the common source, so gm does not change with the input level.
xinramp first ramp common common sg13_hv_pmos w=6u l=0.5u ng=1 ; 3 um2 keeps the gate under 10 fF
xinbus mirror bus common common sg13_hv_pmos w=6u l=0.5u ng=1 ; bus on the quiet diode side against kickback

* Load
* One eighth of the load is a diode on the output, so the pair's output conductance, which moves with
* the input level, is swamped and the delay stays flat over the range.
xloadbus mirror mirror vss vss sg13_hv_nmos w=8u l=2u ng=8 ; 16 um2 against flicker noise
xloadramp first mirror vss vss sg13_hv_nmos w=7u l=2u ng=7 ; seven of the eight units
xloaddiode first first vss vss sg13_hv_nmos w=1u l=2u ng=1 ; one unit

* Second stage
xgain second first vss vss sg13_hv_nmos w=2.5u l=0.5u ng=1 ; short to keep the first stage output light
xsource second pbias vddh vddh sg13_hv_pmos w=16u l=2u ng=2 ; 10 uA
* Clamp the second stage two diodes high, so that its swing does not follow VDDH and stays clear of the trip point.
xclamphigh second second clamp vss sg13_hv_nmos w=2u l=1u ng=1 ; about 1 V each at 10 uA
xclamplow clamp clamp vss vss sg13_hv_nmos w=2u l=1u ng=1 ; about 1 V each at 10 uA

* Output inverter on VDDL
* The PMOS well is on VDDL, since an hv PMOS with its well on VDDH would not turn on.
xoutn out second vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; minimum length for speed
xoutp out second vddl vddl sg13_hv_pmos w=2u l=0.45u ng=1 ; twice the NMOS for a mid-rail threshold

* Wire loads
xwire_first first vss cparasitic c=5f
xwire_second second vss cparasitic c=5f
xwire_out out vss cparasitic c=5f
.ends comparator
