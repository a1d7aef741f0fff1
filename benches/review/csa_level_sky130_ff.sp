* csa output level with a low-threshold input device, sky130 ff -40 C 1.98 V
.lib sky130.lib.spice ff
.temp -40

Vdd vdd 0 1.98

* INPUT DEVICE, DIODE CONNECTED
Xin in in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=30
Iin in 0 200u

* PAIR CANDIDATES AT 5 UA PER UM
Vgn gn 0 0.6
Xn vdd gn sn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
In sn 0 50u
Vgp gp 0 0
Xp dp gp sp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
Vdp dp 0 0
Ip vdd sp 50u

.control
set num_threads=1
op
let vsg_in = 1.98 - v(in)
let out_level = v(in)
print vsg_in out_level

* tail room with the pair's gate at OUT and 80 mV lower
alter vgn dc = v(in)
alter vgp dc = v(in)
op
let nmos_tail = v(sn)
let pmos_tail = 1.98 - v(sp)
print nmos_tail pmos_tail
let low = v(gn) - 0.08
alter vgn dc = low
alter vgp dc = low
op
let nmos_tail_low = v(sn)
let pmos_tail_low = 1.98 - v(sp)
print nmos_tail_low pmos_tail_low
.endc
.end
