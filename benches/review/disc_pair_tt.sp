* case 3, sky130 discriminator input pair headroom
.lib sky130.lib.spice tt
.temp 27

Vdd vdd 0 1.62
Vg g 0 0
Vdn dn 0 0.6
Vdp dp 0 1.02

* NMOS, SOURCE AND BULK AT VSS
Van05 dn dn05 0
Xn05 dn05 g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
Van10 dn dn10 0
Xn10 dn10 g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1

* PMOS, SOURCE AND BULK AT VDD
Vap05 dp05 dp 0
Xp05 dp05 g vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5

* NMOS PAIR ON AN IDEAL TAIL, BULK AT VSS
Xt05a dn g s05a 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
It05a s05a 0 10u
Xt05b dn g s05b 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
It05b s05b 0 50u
Xt05c dn g s05c 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
It05c s05c 0 200u
Xt10a dn g s10a 0 sky130_fd_pr__nfet_01v8 w=10 l=1
It10a s10a 0 10u
Xt10b dn g s10b 0 sky130_fd_pr__nfet_01v8 w=10 l=1
It10b s10b 0 50u
Xt10c dn g s10c 0 sky130_fd_pr__nfet_01v8 w=10 l=1
It10c s10c 0 200u

* PMOS PAIR ON AN IDEAL TAIL FROM VDD
Xq05a dp g sq05a vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
Iq05a vdd sq05a 10u
Xq05b dp g sq05b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
Iq05b vdd sq05b 50u
Xq05c dp g sq05c vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
Iq05c vdd sq05c 200u
Xq05w dp g sq05w sq05w sky130_fd_pr__pfet_01v8 w=10 l=0.5
Iq05w vdd sq05w 50u

* LOW-VT REFERENCE AT 5 UA/UM
Vanl dn dnl 0
Xnl dnl g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Vapl dpl dp 0
Xpl dpl g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
Xtl dn g sl 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Itl sl 0 50u
Xql dp g sql vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
Iql vdd sql 50u

.control
set num_threads=1
set noaskquit
dc vg 0 1.62 0.5m
let idn05 = i(van05)
let idn10 = i(van10)
let idp05 = i(vap05)

* gate-source voltage at 1, 5 and 20 uA/um
meas dc vgs_n05_1u find v(g) when idn05=10u
meas dc vgs_n05_5u find v(g) when idn05=50u
meas dc vgs_n05_20u find v(g) when idn05=200u
meas dc vgs_n10_1u find v(g) when idn10=10u
meas dc vgs_n10_5u find v(g) when idn10=50u
meas dc vgs_n10_20u find v(g) when idn10=200u
let vsg_p05 = 1.62 - v(g)
meas dc vsg_p05_1u find vsg_p05 when idp05=10u
meas dc vsg_p05_5u find vsg_p05 when idp05=50u
meas dc vsg_p05_20u find vsg_p05 when idp05=200u
let idnl = i(vanl)
let idpl = i(vapl)
meas dc vgs_nlvt_5u find v(g) when idnl=50u
meas dc vsg_plvt_5u find vsg_p05 when idpl=50u

* tail node against the gate
foreach gate 0.59 0.51 0.44
  echo "GATE $gate"
  foreach node s05a s05b s05c s10a s10b s10c sl
    meas dc vtail_{$node} find v($node) at=$gate
  end
  foreach node sq05a sq05b sq05c sq05w sql
    let headroom = 1.62 - v($node)
    meas dc vtail_{$node} find headroom at=$gate
  end
end
.endc
.end
