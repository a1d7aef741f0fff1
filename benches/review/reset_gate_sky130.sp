* case 1, sky130 reset pmos gate for 30 Mohm
.lib sky130.lib.spice tt
.temp 27

Vdd vdd 0 1.62

* INPUT DEVICES, DIODE CONNECTED
Xin in in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=30
Iin in 0 200u
Xinlvt inlvt inlvt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=30
Iinlvt inlvt 0 200u

* RESET DEVICES, 1 MV ACROSS
Vg g 0 0
Vds1 in d1 1m
Xrst1 d1 g in vdd sky130_fd_pr__pfet_01v8 w=1 l=10
Vds2 in d2 1m
Xrst2 d2 g in in sky130_fd_pr__pfet_01v8 w=1 l=10
Vds3 inlvt d3 1m
Xrst3 d3 g inlvt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
Vds4 inlvt d4 1m
Xrst4 d4 g inlvt inlvt sky130_fd_pr__pfet_01v8_lvt w=1 l=10

.control
set num_threads=1
set noaskquit
foreach supply 1.62 1.8
  alter vdd dc = $supply
  echo "SUPPLY $supply"

  * operating point of the input devices
  op
  let vsg_in = $supply - v(in)
  let vsg_inlvt = $supply - v(inlvt)
  let gmid_in = @m.xin.msky130_fd_pr__pfet_01v8[gm]/200u
  let gmid_inlvt = @m.xinlvt.msky130_fd_pr__pfet_01v8_lvt[gm]/200u
  print vsg_in gmid_in v(in) vsg_inlvt gmid_inlvt v(inlvt)
  destroy all

  * gate sweep
  dc vg -1.5 1.8 1m
  let r1 = 1m/(-i(vds1))
  let r2 = 1m/(-i(vds2))
  let r3 = 1m/(-i(vds3))
  let r4 = 1m/(-i(vds4))
  meas dc vg_std_bvdd find v(g) when r1=30e6
  meas dc vg_std_bsrc find v(g) when r2=30e6
  meas dc vg_lvt_bvdd find v(g) when r3=30e6
  meas dc vg_lvt_bsrc find v(g) when r4=30e6

  set vg1 = "$&vg_std_bvdd"
  set vg2 = "$&vg_std_bsrc"
  set vg3 = "$&vg_lvt_bvdd"
  set vg4 = "$&vg_lvt_bsrc"
  destroy all

  * check 1/gds at the found gate voltages
  alter vg dc = $vg1
  op
  let rgds_std_bvdd = 1/@m.xrst1.msky130_fd_pr__pfet_01v8[gds]
  print v(g) rgds_std_bvdd
  destroy all
  alter vg dc = $vg2
  op
  let rgds_std_bsrc = 1/@m.xrst2.msky130_fd_pr__pfet_01v8[gds]
  print v(g) rgds_std_bsrc
  destroy all
  alter vg dc = $vg3
  op
  let rgds_lvt_bvdd = 1/@m.xrst3.msky130_fd_pr__pfet_01v8_lvt[gds]
  print v(g) rgds_lvt_bvdd
  destroy all
  alter vg dc = $vg4
  op
  let rgds_lvt_bsrc = 1/@m.xrst4.msky130_fd_pr__pfet_01v8_lvt[gds]
  print v(g) rgds_lvt_bsrc
  destroy all
  alter vg dc = 0
end
.endc
.end
