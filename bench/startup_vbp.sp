guatap start-up from a cold supply ramp with vbp started at vbp_start, en tied to vddd

.param vdd=1.2 vddd=1.2 vbp_start=0

* both supplies ramp from zero in 10 ns through package resistance
VA vramp 0 pwl(0 0 10n {vdd})
RA vramp vdda 0.5
CA vdda 0 100p
VD vrampd 0 pwl(0 0 10n {vddd})
RD vrampd vddd 0.5
CD vddd 0 100p

.include startup_circuit.sp

* vbp, the pump's servo node, starts at vbp_start while the ramp is still at 0 v
.ic v(vbp)={vbp_start}

* the run ends 250 ns in, so a lock later than about 570 cycles after the origin reads as no lock
.tran 20p 250n
.control
save v(vramp) v(xpfd.run) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xbias.vr) v(vctrl) i(vmeter) v(vbp)
run
let vbp_start = v(vbp)[0]
echo "vbp_start_v = $&vbp_start"
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vramp) v(xpfd.run) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xbias.vr) v(vctrl) i(vmeter)
.endc
.end
