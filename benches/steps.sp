PGA settling after gain code steps, with 20 mV differential input offset
.include spice/pga.spice
.include benches/frame.spice

* Codes 15, 16, 15, 7, 8, 0, 31, 0, each held 50 us after the first 60 us.
* The steps 15 to 16, 16 to 15, 7 to 8, 0 to 31 and 31 to 0 are measured.
.param ramp=2u
.param edge=1n
.param t1=60u t2=110u t3=160u t4=210u t5=260u t6=310u t7=360u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsp sp 0 {vicm + 10m}
vsn sn 0 {vicm - 10m}
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* GAIN PINS
vg4 g4s 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0)
vg3 g3s 0 pwl(0 0 {ramp} {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0
+ {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0)
vg2 g2s 0 pwl(0 0 {ramp} {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0
+ {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0)
vg1 g1s 0 pwl(0 0 {ramp} {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0
+ {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0)
vg0 g0s 0 pwl(0 0 {ramp} {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0
+ {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0)

* The fixed tails are probed by device name, so this testbench runs on the
* schematic netlists (signoff sim --schematic).
.control
set num_threads=1
set wr_singlescale
option method=gear
save outp outn g4 g3 g2 g1 g0
+ @n.xdut.xcore.xg16.xmtf.nsg13_hv_nmos[ids] @n.xdut.xcore.xg8.xmtf.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xfine.xmtf.nsg13_hv_nmos[ids]
tran 10n 410u uic
let vout = v(outp) - v(outn)
let tail16 = @n.xdut.xcore.xg16.xmtf.nsg13_hv_nmos[ids]
let tail8 = @n.xdut.xcore.xg8.xmtf.nsg13_hv_nmos[ids]
let tailfine = @n.xdut.xcore.xfine.xmtf.nsg13_hv_nmos[ids]
wrdata steps.txt vout tail16 tail8 tailfine v(g4) v(g3) v(g2) v(g1) v(g0)
.endc
.end
