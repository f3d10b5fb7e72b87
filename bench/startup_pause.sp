guatap start-up from a supply ramp that pauses at 0.9 v, en tied to vddd

.param vdd=1.2 vddd=1.2

* both supplies reach 0.9 v in 5 ns, stay there for 20 ns and then rise to the supply in 5 ns
VA vramp 0 pwl(0 0 5n 0.9 25n 0.9 30n {vdd})
RA vramp vdda 0.5
CA vdda 0 100p
VD vrampd 0 pwl(0 0 5n 0.9 25n 0.9 30n {vddd})
RD vrampd vddd 0.5
CD vddd 0 100p

.include startup_circuit.sp

* the run is 20 ns longer than the plain start-up's, so the time left after the ramp reaches
* 1.08 v is about the same
.tran 20p 270n
.control
save v(vramp) v(xpfd.run) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xbias.vr) v(vctrl) i(vmeter)
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vramp) v(xpfd.run) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xbias.vr) v(vctrl) i(vmeter)
.endc
.end
