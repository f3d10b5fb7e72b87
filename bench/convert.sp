guatap conversion sweep at trim code 8

.include ../spice/tdc.spice
.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp.spice
.include ../spice/cp_amp.spice
.include ../spice/vcdl.spice
.include ../spice/fine_line.spice
.include ../spice/sampler.spice

.param vdd=1.2 vddd=1.2

* supplies through package resistance, with board decoupling; no net is named as a parameter,
* as ngspice 45 can cut such a net from a subcircuit (seen on the 100th port and later ones)
VA va 0 {vdd}
RA va vdda 0.5
CA vdda 0 100p
VD vd 0 {vddd}
RD vd vddd_pin 0.5
CD vddd_pin 0 100p

* drivers and loads on supplies of their own
VDRV vdrv 0 {vdd}
VDRVD vdrvd 0 {vddd}

* dco clock, 20 ps edges through a kit buffer
VCK ck 0 pulse(0 {vdd} 0 20p 20p 188.333p 416.667p)
XCKB ckv ck vdrv 0 sg13g2_buf_4

* reference, one conversion every six cycles plus 6.5 ps
VFR fr 0 pulse(0 {vddd} 34.95n 20p 20p 1.2n 2.5065n)
XFRB fref fr vdrvd 0 sg13g2_buf_2

* calibration logic inputs
XQ0 ql0 q0 vdrvd 0 sg13g2_inv_1
XQ1 ql1 q1 vdrvd 0 sg13g2_inv_1
XQ2 ql2 q2 vdrvd 0 sg13g2_inv_1
XQ3 ql3 q3 vdrvd 0 sg13g2_inv_1
XQ4 ql4 q4 vdrvd 0 sg13g2_inv_1
XQ5 ql5 q5 vdrvd 0 sg13g2_inv_1
XQ6 ql6 q6 vdrvd 0 sg13g2_inv_1
XQ7 ql7 q7 vdrvd 0 sg13g2_inv_1
XQ8 ql8 q8 vdrvd 0 sg13g2_inv_1
XQ9 ql9 q9 vdrvd 0 sg13g2_inv_1
XQ10 ql10 q10 vdrvd 0 sg13g2_inv_1
XQ11 ql11 q11 vdrvd 0 sg13g2_inv_1
XQ12 ql12 q12 vdrvd 0 sg13g2_inv_1
XQ13 ql13 q13 vdrvd 0 sg13g2_inv_1
XQ14 ql14 q14 vdrvd 0 sg13g2_inv_1
XQ15 ql15 q15 vdrvd 0 sg13g2_inv_1
XQ16 ql16 q16 vdrvd 0 sg13g2_inv_1
XQ17 ql17 q17 vdrvd 0 sg13g2_inv_1
XQ18 ql18 q18 vdrvd 0 sg13g2_inv_1
XQ19 ql19 q19 vdrvd 0 sg13g2_inv_1
XQ20 ql20 q20 vdrvd 0 sg13g2_inv_1
XQ21 ql21 q21 vdrvd 0 sg13g2_inv_1
XQ22 ql22 q22 vdrvd 0 sg13g2_inv_1
XQ23 ql23 q23 vdrvd 0 sg13g2_inv_1
XQ24 ql24 q24 vdrvd 0 sg13g2_inv_1
XQ25 ql25 q25 vdrvd 0 sg13g2_inv_1
XQ26 ql26 q26 vdrvd 0 sg13g2_inv_1
XQ27 ql27 q27 vdrvd 0 sg13g2_inv_1
XQ28 ql28 q28 vdrvd 0 sg13g2_inv_1
XQ29 ql29 q29 vdrvd 0 sg13g2_inv_1
XQ30 ql30 q30 vdrvd 0 sg13g2_inv_1
XQ31 ql31 q31 vdrvd 0 sg13g2_inv_1

XTDC ckv fref vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin 0 0 0 vddd_pin q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vctrl vdda vddd_pin 0 tdc

* start value of vctrl: the control voltage at which the v-to-i carries the lock current,
* found for this corner by a dc sweep of a copy of the v-to-i alone into a probe diode;
* the converter's own vctrl is held at 0.4 v for the sweep through a resistor opened for the transient
IPROBE vdrv probe 63u
XPROBE probe probe 0 0 sg13_lv_nmos w=2u l=0.5u
XFINDER vfind vnfind vpfind vdrv 0 vcdl_vtoi
VFIND vfind 0 0
RHOLD vctrl hold 1e12
VHOLD hold 0 0.4
.param vstart=0.5
.ic v(vctrl)={vstart} v(xtdc.xcore.xpfd.ready_l)=0

* the loop settles for 35 ns before the sweep
.tran 20p 196n
.control
alter rhold resistance=1
dc vfind 0.3 0.7 0.01
let gap = v(vnfind) - v(probe)
meas dc vfound when gap=0 cross=1
alter rhold resistance=1e12
alterparam vstart=$&vfound
reset
echo "vctrl_start = $&vfound"
save v(xtdc.xcore.p0) v(xtdc.xcore.p8) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(vctrl)
run
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(xtdc.xcore.p0) v(xtdc.xcore.p8) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
meas tran vctrl_end avg v(vctrl) from=186n to=196n
.endc
.end
