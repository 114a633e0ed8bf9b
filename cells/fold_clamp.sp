.subckt fold_clamp nbias hgate vgm vdd vss
* HEADER
* The clamp follows Iref, which is 17 % higher at ff than at tt (bcs rppd). The header's larger
* drop at ff adds 5 % more at 0.3 um and 3 % at 0.6 um. It is 0.3 um long all the same, because
* the kit's model holds only up to about 15 um a finger and the extracted core carries one device
* a finger: at 0.6 um the 10 um fingers made a conversion run five times as long.
xheada vgm hgate vdd vdd sg13_lv_pmos w=600u l=0.3u ng=60   ; with xheadb 26.7 times xdiode
xheadb vgm hgate vdd vdd sg13_lv_pmos w=600u l=0.3u ng=60

* GATE BIAS
xdiode hgate hgate vdd vdd sg13_lv_pmos w=45u l=0.3u ng=5     ; header's own length and finger width
xcopy1 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1       ; three xndiode units, 3 Iref
xcopy2 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
xcopy3 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1

* VIRTUAL SUPPLY
xcapa vgm vss cap_cmim w=30u l=30u   ; with xcapb 2.7 pF, about 18 ohm at 2.41 GHz
xcapb vgm vss cap_cmim w=30u l=30u
.ends fold_clamp
