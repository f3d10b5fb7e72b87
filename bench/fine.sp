guatap fine line with the trim stepped through its 16 codes

.include ../spice/tdc.spice
.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp.spice
.include ../spice/cp_amp.spice
.include ../spice/vcdl.spice
.include ../spice/fine_line.spice
.include sampler_inputs.sp

.param vdd=1.2 vddd=1.2

* supplies through package resistance, with board decoupling
VA va 0 {vdd}
RA va vdda 0.5
CA vdda 0 100p
VD vd 0 {vddd}
RD vd vddd 0.5
CD vddd 0 100p

* drivers and loads on supplies of their own
VDRV vdrv 0 {vdd}
VDRVD vdrvd 0 {vddd}

* dco clock, 20 ps edges through a kit buffer
VCK ck 0 pulse(0 {vdd} 0 20p 20p 188.333p 416.667p)
XCKB ckv ck vdrv 0 sg13g2_buf_4

* every slice gets the same span and offset codes, stepped through the windows of the
* generated schedule once the loop has settled
.include fine_trims.sp

XTDC ckv vddd trim0 trim1 trim2 trim3 trim0 trim1 trim2 trim3 trim0 trim1 trim2 trim3 trim0 trim1 trim2 trim3 trim0 trim1 trim2 trim3 trim0 trim1 trim2 trim3 trim0 trim1 trim2 trim3 trim0 trim1 trim2 trim3 offset0 offset1 offset2 offset3 offset0 offset1 offset2 offset3 offset0 offset1 offset2 offset3 offset0 offset1 offset2 offset3 offset0 offset1 offset2 offset3 offset0 offset1 offset2 offset3 offset0 offset1 offset2 offset3 offset0 offset1 offset2 offset3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vctrl vdda vdda vdda 0 tdc_core
XSI t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdda vddd 0 sampler_inputs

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
.ic v(vctrl)={vstart} v(xtdc.xpfd.ready_l)=0

* two identical devices that differ only in a mismatch sample, which runs just the windows
* that decide the trim's cover
IMA vdrv ma 10u
XMA ma ma 0 0 sg13_lv_nmos w=1u l=1u
IMB vdrv mb 10u
XMB mb mb 0 0 sg13_lv_nmos w=1u l=1u

.tran 10p 39.75n
.control
alter rhold resistance=1
dc vfind 0.3 0.7 0.01
let gap = v(vnfind) - v(probe)
meas dc vfound when gap=0 cross=1
alter rhold resistance=1e12
alterparam vstart=$&vfound
reset
echo "vctrl_start = $&vfound"
save v(xtdc.p0) v(xtdc.p8) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(ma) v(mb)
stop when time = 19.75n
run
let apart = abs(v(ma)[0] - v(mb)[0]) * 1e3
echo "mismatch_probe_mv = $&apart"
if apart < 1e-6
  resume
end
set wr_singlescale
set wr_vecnames
wrdata fine.dat v(xtdc.p0) v(xtdc.p8) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
.endc
.end
