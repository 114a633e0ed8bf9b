.subckt fold_clamp nbias hgate vgm vdd vss
* HEADER
* The clamp follows Iref, which is 17 % higher at ff than at tt (bcs rppd). The header's larger
* drop at ff adds 5 % more at 0.3 um and 3 % at 0.6 um, so the header is 0.6 um long.
* The extracted core carries one device a finger, so 40 um fingers keep the transient's time down.
xheada vgm hgate vdd vdd sg13_lv_pmos w=1200u l=0.6u ng=30   ; with xheadb 26.7 times xdiode, 0.37 mA an inverter at tt
xheadb vgm hgate vdd vdd sg13_lv_pmos w=1200u l=0.6u ng=30

* GATE BIAS
xdiode hgate hgate vdd vdd sg13_lv_pmos w=90u l=0.6u ng=2     ; header's own length
xcopy1 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1       ; three xndiode units, 3 Iref
xcopy2 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
xcopy3 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1

* VIRTUAL SUPPLY
xcapa vgm vss cap_cmim w=30u l=30u   ; with xcapb 2.7 pF, about 18 ohm at 2.41 GHz
xcapb vgm vss cap_cmim w=30u l=30u
.ends fold_clamp
