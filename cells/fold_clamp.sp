.subckt fold_clamp nbias vgm vdd vss
* HEADER
xheada vgm hgate vdd vdd sg13_lv_pmos w=600u l=0.3u ng=60
xheadb vgm hgate vdd vdd sg13_lv_pmos w=600u l=0.3u ng=60

* GATE BIAS
xdiode hgate hgate vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4
xcopy1 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
xcopy2 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
xcopy3 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
xcopy4 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1

* VIRTUAL SUPPLY
xcapa vgm vss cap_cmim w=30u l=30u
xcapb vgm vss cap_cmim w=30u l=30u
.ends fold_clamp
