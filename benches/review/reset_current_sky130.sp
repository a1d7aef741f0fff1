* case 2, sky130 reset pmos as feedback resistor, large-signal limit
.lib sky130.lib.spice tt
.temp 27

Vdd vdd 0 1.62

* INPUT DEVICES FOR THE IN LEVELS
Xin in in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=30
Iin in 0 200u
Xinlvt inlvt inlvt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=30
Iinlvt inlvt 0 200u

* SOURCE AND DRAIN NODES
* The lvt nodes ride on the standard ones with a fixed offset, so one sweep moves both.
Vs s 0 0.578
Vsoff sl s 0.547
Vd d 0 0.278
Vdoff dl d 0.547

* GATE CALIBRATION AT 1 MV
Vgc gc 0 0
Vc1 s c1 1m
Xc1 c1 gc s vdd sky130_fd_pr__pfet_01v8 w=1 l=10
Vc2 s c2 1m
Xc2 c2 gc s s sky130_fd_pr__pfet_01v8 w=1 l=10
Vc3 sl c3 1m
Xc3 c3 gc sl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
Vc4 sl c4 1m
Xc4 c4 gc sl sl sky130_fd_pr__pfet_01v8_lvt w=1 l=10

* RESET DEVICES UNDER TEST
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Xr1 d1 g1 s vdd sky130_fd_pr__pfet_01v8 w=1 l=10
Va1 d1 d 0
Xr2 d2 g2 s s sky130_fd_pr__pfet_01v8 w=1 l=10
Va2 d2 d 0
Xr3 d3 g3 sl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
Va3 d3 dl 0
Xr4 d4 g4 sl sl sky130_fd_pr__pfet_01v8_lvt w=1 l=10
Va4 d4 dl 0

.control
set num_threads=1
set noaskquit

* in levels from the input devices
op
let vin = v(in)
let voff = v(inlvt) - v(in)
print vin v(inlvt)
set vin = "$&vin"
set voff = "$&voff"
destroy all
alter vs dc = $vin
alter vsoff dc = $voff
alter vdoff dc = $voff

* gates for 30 Mohm at the in levels
dc vgc -1.5 1.62 1m
let r1 = 1m/(-i(vc1))
let r2 = 1m/(-i(vc2))
let r3 = 1m/(-i(vc3))
let r4 = 1m/(-i(vc4))
meas dc vg_std_bvdd find v(gc) when r1=30e6
meas dc vg_std_bsrc find v(gc) when r2=30e6
meas dc vg_lvt_bvdd find v(gc) when r3=30e6
meas dc vg_lvt_bsrc find v(gc) when r4=30e6
set vg1 = "$&vg_std_bvdd"
set vg2 = "$&vg_std_bsrc"
set vg3 = "$&vg_lvt_bvdd"
set vg4 = "$&vg_lvt_bsrc"
destroy all
alter vg1 dc = $vg1
alter vg2 dc = $vg2
alter vg3 dc = $vg3
alter vg4 dc = $vg4

* current against vds, sources fixed at the in levels
let vdlow = $vin - 0.62
set vdlow = "$&vdlow"
dc vd $vdlow $vin 1m
let vds = v(s) - v(d)
let id1 = i(va1)
let id2 = i(va2)
let id3 = i(va3)
let id4 = i(va4)
foreach dev 1 2 3 4
  meas dc id{$dev}_vds600m find id{$dev} when vds=0.6
  meas dc id{$dev}_vds300m find id{$dev} when vds=0.3
  meas dc id{$dev}_vds100m find id{$dev} when vds=0.1
  meas dc id{$dev}_vds26m find id{$dev} when vds=0.026
  let target = 0.9*id{$dev}_vds600m
  set target = "$&target"
  meas dc vds90_{$dev} find vds when id{$dev}=$target
end
wrdata reset_current_sky130_ivds.txt vds id1 id2 id3 id4
destroy all

* in rise for 2 nA and 5 nA, drains 0.3 V below the rest levels
let vdfix = $vin - 0.3
set vdfix = "$&vdfix"
alter vd dc = $vdfix
let vshigh = $vin + 0.45
set vshigh = "$&vshigh"
dc vs $vin $vshigh 0.5m
let rise = v(s) - $vin
let id1 = i(va1)
let id2 = i(va2)
let id3 = i(va3)
let id4 = i(va4)
foreach dev 1 2 3 4
  meas dc id{$dev}_rest find id{$dev} at=$vin
  meas dc rise2n_{$dev} find rise when id{$dev}=2n
  meas dc rise5n_{$dev} find rise when id{$dev}=5n
end
wrdata reset_current_sky130_rise.txt rise id1 id2 id3 id4
.endc
.end
