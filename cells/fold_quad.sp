.subckt fold_quad lop lon yp yn ifp ifn vss
* SWITCHES, TWO UNITS EACH FOR THE COMMON CENTROID
xa1 yp lop ifp vss sg13_lv_nmos w=5u l=0.13u ng=2  ; 10 um a switch, about 170 ohm at 0.8 V gate
xa2 yp lop ifp vss sg13_lv_nmos w=5u l=0.13u ng=2
xb1 yp lon ifn vss sg13_lv_nmos w=5u l=0.13u ng=2
xb2 yp lon ifn vss sg13_lv_nmos w=5u l=0.13u ng=2
xc1 yn lop ifn vss sg13_lv_nmos w=5u l=0.13u ng=2
xc2 yn lop ifn vss sg13_lv_nmos w=5u l=0.13u ng=2
xd1 yn lon ifp vss sg13_lv_nmos w=5u l=0.13u ng=2
xd2 yn lon ifp vss sg13_lv_nmos w=5u l=0.13u ng=2

* ROW-END DUMMIES
xdum1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xdum2 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=2
.ends fold_quad
