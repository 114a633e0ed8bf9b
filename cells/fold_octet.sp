.subckt fold_octet lo0 lo90 lo180 lo270 yp yn ifip ifin ifqp ifqn vss
* SWITCHES OF YP
xa1 yp lo0 ifip vss sg13_lv_nmos w=2.5u l=0.13u ng=2     ; half a quad unit, the same on-resistance at a 1.2 V gate
xa2 yp lo0 ifip vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xb1 yp lo90 ifqn vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xb2 yp lo90 ifqn vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xc1 yp lo180 ifin vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xc2 yp lo180 ifin vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xd1 yp lo270 ifqp vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xd2 yp lo270 ifqp vss sg13_lv_nmos w=2.5u l=0.13u ng=2

* SWITCHES OF YN
xe1 yn lo0 ifin vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xe2 yn lo0 ifin vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xf1 yn lo90 ifqp vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xf2 yn lo90 ifqp vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xg1 yn lo180 ifip vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xg2 yn lo180 ifip vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xh1 yn lo270 ifqn vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xh2 yn lo270 ifqn vss sg13_lv_nmos w=2.5u l=0.13u ng=2

* ROW-END DUMMIES
* Two rows of eight units, so each row gets a dummy at either end.
xdum1 vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xdum2 vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xdum3 vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xdum4 vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
.ends fold_octet
