.subckt fold_bias vblo nbias vdd vss

* BETA MULTIPLIER
* nbias, the gate of xndiode, is a port so that the I/Q divider's tails can copy xndiode.
* The kit's NMOS keeps an output conductance near 0.35/V of its current at any length, so
* lengthening xnbig cannot stop Iref following the supply. xncas holds xnbig's drain instead, and
* its gate sits one xrcas drop above nbias, which keeps both saturated at each corner's vdd and 0.9 vdd.
xndiode nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 ; two squares keep 5 to 15 uA in moderate inversion, long for matching
xnbig ndrain nbias nsrc vss sg13_lv_nmos w=32u l=2u ng=8 ; eight xndiode units, loop gain -5.5 to -5.7 dB
xncas pgate ncas ndrain vss sg13_lv_nmos w=32u l=4u ng=4 ; 0.13 to 0.26 V left across xnbig, 0.18 to 0.35 V across xncas
xrcas ncas nbias vss rppd w=0.5u l=45u b=0 ; 23 kohm, 0.19 V at tt
xrsrc nsrc vss vss rppd w=1u l=52u b=0 ; 13.4 kohm sets 8.3 uA at tt
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=24u l=6u ng=3 ; W/L 4 for Vsg 0.56 to 0.58 V, 6 um long for a 0.3 % mirror error over 10 % of vdd
xpmirror ncas pgate vdd vdd sg13_lv_pmos w=24u l=6u ng=3 ; matches xpdiode

* START-UP
* xstart pulls pgate into nbias while kick is high. xsense takes kick low once a quarter of
* Iref beats the pull-up, at 10 to 64 % of the final Iref over the corners and ends. The pull-up
* is strongest cold at 1.32 V, where Iref is lowest, so xsense is sized for that end. The I/Q
* divider on nbias can rest free-running, and the way nbias comes up decides it. With a 1 um
* xstart the 1 us ramp left it running at ff_hot; the 2 um xstart does not at the three corners,
* but still does at three 1.32 V ends, so the divider itself needs the mend.
xpullup kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; 0.28 to 1.06 uA, minimum width and long
xsense kick nbias vss vss sg13_lv_nmos w=2u l=4u ng=1 ; Iref/4, 1.55 times the pull-up at ss, 1.32 V, -40 C
xstart pgate kick nbias vss sg13_lv_nmos w=2u l=1u ng=1 ; short for a strong kick

* QUAD REPLICA
* vblo = 2/3*(Vgs(xreplica) - Iref*xrdrop). The ratio alone lets the offset below the quad
* threshold fall hot (0.28 to 0.19 V) and the PTAT drop alone makes it rise (0.17 to 0.32 V),
* so both are used and the offset holds 0.25 V within 5 mV over tt, ss_cold and ff_hot.
xprep rgate pgate vdd vdd sg13_lv_pmos w=24u l=6u ng=3 ; copies Iref into the replica, sized as xpdiode
xreplica rdrain rgate vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; exactly one quad switch unit
xrdrop rgate rdrain vss rppd w=0.5u l=30u b=0 ; 15.6 kohm, 0.13 V at tt
xrupper rdrain vblo vss rppd w=0.5u l=100u b=0 ; 52 kohm
xrlower vblo vss vss rppd w=0.5u l=200u b=0 ; 104 kohm, ratio 2/3 with xrupper
xfilter vblo vss cap_cmim w=25.8u l=25.8u ; 1 pF on 33 to 41 kohm, tau 30 to 46 ns
.ends fold_bias
