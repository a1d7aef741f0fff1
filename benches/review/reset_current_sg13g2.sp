* case 2, sg13g2 reset pmos as feedback resistor, large-signal limit
.lib cornerMOSlv.lib mos_tt
.temp 27

Vdd vdd 0 1.2

* INPUT DEVICE FOR THE IN LEVEL
Xin in in vdd vdd sg13_lv_pmos w=300u l=0.5u ng=30
Iin in 0 200u

* GATE CALIBRATION, 1 MV AND 0 V COPIES
Vs s 0 0.769
Vgc gc 0 0
Vc1 s c1 1m
Xc1 c1 gc s vdd sg13_lv_pmos w=1u l=10u
Vc1z s c1z 0
Xc1z c1z gc s vdd sg13_lv_pmos w=1u l=10u
Vc2 s c2 1m
Xc2 c2 gc s s sg13_lv_pmos w=1u l=10u
Vc2z s c2z 0
Xc2z c2z gc s s sg13_lv_pmos w=1u l=10u

* RESET DEVICES UNDER TEST
Vg1 g1 0 0
Vg2 g2 0 0
Vd d 0 0.469
Xr1 d1 g1 s vdd sg13_lv_pmos w=1u l=10u
Va1 d1 d 0
Xr2 d2 g2 s s sg13_lv_pmos w=1u l=10u
Va2 d2 d 0

.control
set num_threads=1
set noaskquit

* in level from the input device
op
let vin = v(in)
print vin
set vin = "$&vin"
destroy all
alter vs dc = $vin

* gate for 30 Mohm at the in level
dc vgc -1.0 1.2 1m
let r1 = 1m/(i(vc1z)-i(vc1))
let r2 = 1m/(i(vc2z)-i(vc2))
meas dc vg_bvdd find v(gc) when r1=30e6
meas dc vg_bsrc find v(gc) when r2=30e6
set vg1 = "$&vg_bvdd"
set vg2 = "$&vg_bsrc"
destroy all
alter vg1 dc = $vg1
alter vg2 dc = $vg2

* current against vds, source fixed at in
let vdlow = $vin - 0.62
set vdlow = "$&vdlow"
dc vd $vdlow $vin 1m
let vds = v(s) - v(d)
let id1 = i(va1)
let id2 = i(va2)
meas dc id1_vds600m find id1 when vds=0.6
meas dc id2_vds600m find id2 when vds=0.6
meas dc id1_vds300m find id1 when vds=0.3
meas dc id2_vds300m find id2 when vds=0.3
meas dc id1_vds100m find id1 when vds=0.1
meas dc id2_vds100m find id2 when vds=0.1
meas dc id1_vds26m find id1 when vds=0.026
meas dc id2_vds26m find id2 when vds=0.026
let id1_90 = 0.9*id1_vds600m
let id2_90 = 0.9*id2_vds600m
set id1_90 = "$&id1_90"
set id2_90 = "$&id2_90"
meas dc vds90_bvdd find vds when id1=$id1_90
meas dc vds90_bsrc find vds when id2=$id2_90
wrdata reset_current_sg13g2_ivds.txt vds id1 id2
destroy all

* in rise for 2 nA and 5 nA, drain 0.3 V below the rest level
let vdfix = $vin - 0.3
set vdfix = "$&vdfix"
alter vd dc = $vdfix
let vshigh = $vin + 0.4
set vshigh = "$&vshigh"
dc vs $vin $vshigh 0.5m
let rise = v(s) - $vin
let id1 = i(va1)
let id2 = i(va2)
meas dc id1_rest find id1 at=$vin
meas dc id2_rest find id2 at=$vin
meas dc rise2n_bvdd find rise when id1=2n
meas dc rise5n_bvdd find rise when id1=5n
meas dc rise2n_bsrc find rise when id2=2n
meas dc rise5n_bsrc find rise when id2=5n
wrdata reset_current_sg13g2_rise.txt rise id1 id2
.endc
.end
