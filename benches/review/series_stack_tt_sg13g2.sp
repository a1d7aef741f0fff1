* third review, R16: a 0.3/40 um device against four 0.3/10 um in series, tt, 27 C, V_DS 0.5 V
.lib cornerMOSlv.lib mos_tt
.temp 27

Vg g 0 0
Vgp gp 0 0

* NMOS, ONE LONG DEVICE AND A STACK
Vn40 n40 0 0.5
Xn40 n40 g 0 0 sg13_lv_nmos w=0.3u l=40u ng=1
Vn4 n4 0 0.5
Xn1 n4 g na1 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xn2 na1 g na2 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xn3 na2 g na3 0 sg13_lv_nmos w=0.3u l=10u ng=1
Xn4 na3 g 0 0 sg13_lv_nmos w=0.3u l=10u ng=1

* PMOS, THE SAME WITH SOURCE AND BODY AT 0 V
Vp40 p40 0 -0.5
Xp40 p40 gp 0 0 sg13_lv_pmos w=0.3u l=40u ng=1
Vp4 p4 0 -0.5
Xp1 p4 gp pa1 0 sg13_lv_pmos w=0.3u l=10u ng=1
Xp2 pa1 gp pa2 0 sg13_lv_pmos w=0.3u l=10u ng=1
Xp3 pa2 gp pa3 0 sg13_lv_pmos w=0.3u l=10u ng=1
Xp4 pa3 gp 0 0 sg13_lv_pmos w=0.3u l=10u ng=1

.control
dc vg 0 0.1 0.05
let n_ratio = i(vn40)/i(vn4)
print n_ratio
alter vg dc 0
dc vgp 0 -0.1 -0.05
let p_ratio = i(vp40)/i(vp4)
print p_ratio
.endc
.end
