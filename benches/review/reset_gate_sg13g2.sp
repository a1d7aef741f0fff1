* case 1, sg13g2 reset pmos gate for 30 Mohm
.lib cornerMOSlv.lib mos_tt
.temp 27

Vdd vdd 0 1.2

* INPUT DEVICES, DIODE CONNECTED
Xin250 in250 in250 vdd vdd sg13_lv_pmos w=250u l=0.5u ng=25
Iin250 in250 0 200u
Xin in in vdd vdd sg13_lv_pmos w=300u l=0.5u ng=30
Iin in 0 200u
Xin400 in400 in400 vdd vdd sg13_lv_pmos w=400u l=0.5u ng=40
Iin400 in400 0 200u

* RESET DEVICES AT 1 MV AND AT 0 V
* The zero-volt copies carry only gate and junction leakage, which we subtract.
Vg g 0 0
Vds1 in d1 1m
Xrst1 d1 g in vdd sg13_lv_pmos w=1u l=10u
Vds1z in d1z 0
Xrst1z d1z g in vdd sg13_lv_pmos w=1u l=10u
Vds2 in d2 1m
Xrst2 d2 g in in sg13_lv_pmos w=1u l=10u
Vds2z in d2z 0
Xrst2z d2z g in in sg13_lv_pmos w=1u l=10u

.control
set num_threads=1
set noaskquit
foreach supply 1.2 1.08
  alter vdd dc = $supply
  echo "SUPPLY $supply"

  * operating point of the input devices
  op
  let vsg_w250 = $supply - v(in250)
  let gmid_w250 = @n.xin250.nsg13_lv_pmos[gm]/200u
  let vsg_w300 = $supply - v(in)
  let gmid_w300 = @n.xin.nsg13_lv_pmos[gm]/200u
  let vsg_w400 = $supply - v(in400)
  let gmid_w400 = @n.xin400.nsg13_lv_pmos[gm]/200u
  print vsg_w250 gmid_w250 vsg_w300 gmid_w300 vsg_w400 gmid_w400 v(in)
  destroy all

  * gate sweep
  dc vg -1.0 1.2 1m
  let r1 = 1m/(-i(vds1))
  let r2 = 1m/(-i(vds2))
  let r1net = 1m/(i(vds1z)-i(vds1))
  let r2net = 1m/(i(vds2z)-i(vds2))
  meas dc vg_bvdd_raw find v(g) when r1=30e6
  meas dc vg_bsrc_raw find v(g) when r2=30e6
  meas dc vg_bvdd find v(g) when r1net=30e6
  meas dc vg_bsrc find v(g) when r2net=30e6
  set vg1 = "$&vg_bvdd"
  set vg2 = "$&vg_bsrc"
  destroy all

  * check 1/gds and leakage at the found gate voltages
  alter vg dc = $vg1
  op
  let rgds_bvdd = 1/@n.xrst1.nsg13_lv_pmos[gds]
  let ids_bvdd = @n.xrst1.nsg13_lv_pmos[ids]
  let igd_bvdd = @n.xrst1.nsg13_lv_pmos[igd]
  let ijd_bvdd = @n.xrst1.nsg13_lv_pmos[ijd]
  print v(g) rgds_bvdd ids_bvdd igd_bvdd ijd_bvdd
  destroy all
  alter vg dc = $vg2
  op
  let rgds_bsrc = 1/@n.xrst2.nsg13_lv_pmos[gds]
  let ids_bsrc = @n.xrst2.nsg13_lv_pmos[ids]
  let igd_bsrc = @n.xrst2.nsg13_lv_pmos[igd]
  print v(g) rgds_bsrc ids_bsrc igd_bsrc
  destroy all
  alter vg dc = 0
end
.endc
.end
