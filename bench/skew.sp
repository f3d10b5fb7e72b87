guatap coarse line and converters with their real loads at the clamp, near lock and at 1.3 periods

.include ../spice/bias.spice
.include ../spice/pfd.spice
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
VDRV vdrv 0 {vdd}

* dco clock, 20 ps edges through a kit buffer
VCK ck 0 pulse(0 {vdd} 0 20p 20p 188.333p 416.667p)
XCKB ckv ck vdrv 0 sg13g2_buf_4

* control voltage from the bench, set for each point by the search below
VSET vset 0 {vdd}
RSET vset vctrl 1k

* first guesses: where a copy of the v-to-i alone carries about the lock current and the
* current of a line of 1.3 periods, found by a dc sweep into two probe diodes
IPROBEL vdrv probel 64u
XPROBEL probel probel 0 0 sg13_lv_nmos w=2u l=0.5u
IPROBES vdrv probes 49u
XPROBES probes probes 0 0 sg13_lv_nmos w=2u l=0.5u
XFINDER vfind vnfind vpfind vdrv 0 vcdl_vtoi
VFIND vfind 0 0

* the line with its bias and replica, gate open
XBIAS vddd ready ipump iservo ibuffer ireplica iconv vdda 0 bias
XVCDL ckv 0 vctrl ready ckb p0 p1 p2 p3 p4 p5 p6 p7 p8 vn vbp replica vref iconv vdda 0 vcdl
XREPLICA replica vref vbp ireplica vdda 0 vcdl_replica_amp

* real loads: the fine line with the sampler inputs on its taps, the pfd input buffers on p0, p1 and p8
XFINE p0 p1 p2 p3 p4 p5 p6 p7 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vn vdda 0 fine_line
XSI t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdda vddd 0 sampler_inputs
XPR r1 p0 vdda 0 pfd_inv_in
XPRC r2 r1 vdda 0 pfd_inv_clk
XPG g1 p1 vdda 0 pfd_inv_in
XPGC g2 g1 vdda 0 pfd_inv_clk
XPF f1 p8 vdda 0 pfd_inv_in
XPFC f2 f1 vdda 0 pfd_inv_clk

* each point runs 9 ns from its own operating point and is measured over the last 3 ns, once
* the degeneration and the replica have settled. The line delay is the sum of the eight
* intervals from p0 to p8 of one edge, averaged over three edges. Each search starts at its
* guess, steps 20 mV, then takes secants on the inverse delay, at most four runs a target
.control
option noinit
set wr_singlescale
set wr_vecnames

* every vector that outlives one run is made before the first, so it lives in the constant plot
let period = 416.667e-12
let targets = vector(2)
let targets[0] = period
let targets[1] = 1.3 * period
let guesses = vector(2)
let runs = 0
let vsup = 0
let half = 0
let vnow = 0
let vnext = 0
let vlast = 0
let ylast = 0
let ynow = 0
let line = 0
let n = 0
let t0 = 0
let tk = 0
let tnext = 0
let which = 0
let target = 0
let tries = 0
let done = 0
let vclamp = 0
let lclamp = 0
let vlock = 0
let llock = 0
let vlong = 0
let llong = 0
let glock = 0
let glong = 0

* guesses
dc vfind 0.2 1.32 0.005
let gapl = v(vnfind) - v(probel)
let gaps = v(vnfind) - v(probes)
meas dc glock when gapl=0 cross=1
meas dc glong when gaps=0 cross=1
let guesses[0] = glock
let guesses[1] = glong
echo "vctrl_guess_lock_v = $&glock"
echo "vctrl_guess_long_v = $&glong"

save v(ckv) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xvcdl.op0) v(xvcdl.on0) v(xvcdl.op1) v(xvcdl.on1) v(xvcdl.op2) v(xvcdl.on2) v(xvcdl.op3) v(xvcdl.on3) v(xvcdl.op4) v(xvcdl.on4) v(xvcdl.op5) v(xvcdl.on5) v(xvcdl.op6) v(xvcdl.on6) v(xvcdl.op7) v(xvcdl.on7) v(xvcdl.op8) v(xvcdl.on8) v(va)

* clamp
tran 5p 9n 5.5n
let vsup = v(va)[0]
let half = vsup / 2
let line = 0
let n = 1
while n < 4
  let t0 = -1
  meas tran t0 when v(p0)=half rise=$&n td=6n
  let tk = t0
  foreach k 1 2 3 4 5 6 7 8
    let tnext = -1
    meas tran tnext when v(p$k)=half rise=1 td=$&tk
    let tk = tnext
  end
  if t0 > 0 and tk > 0
    let line = line + (tk - t0) / 3
  else
    let line = 1
  end
  let n = n + 1
end
let runs = runs + 1
let vclamp = vsup
let lclamp = line / period
echo "vctrl_clamp_v = $&vclamp"
echo "line_clamp_periods = $&lclamp"
wrdata skew_clamp.dat v(ckv) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xvcdl.op0) v(xvcdl.on0) v(xvcdl.op1) v(xvcdl.on1) v(xvcdl.op2) v(xvcdl.on2) v(xvcdl.op3) v(xvcdl.on3) v(xvcdl.op4) v(xvcdl.on4) v(xvcdl.op5) v(xvcdl.on5) v(xvcdl.op6) v(xvcdl.on6) v(xvcdl.op7) v(xvcdl.on7) v(xvcdl.op8) v(xvcdl.on8)

* lock, then 1.3 periods
let which = 0
while which < 2
  let target = targets[which]
  let vnow = guesses[which]
  let tries = 0
  let done = 0
  while done = 0
    alter vset dc = $&vnow
    tran 5p 9n 5.5n
    let runs = runs + 1
    let line = 0
    let n = 1
    while n < 4
      let t0 = -1
      meas tran t0 when v(p0)=half rise=$&n td=6n
      let tk = t0
      foreach k 1 2 3 4 5 6 7 8
        let tnext = -1
        meas tran tnext when v(p$k)=half rise=1 td=$&tk
        let tk = tnext
      end
      if t0 > 0 and tk > 0
        let line = line + (tk - t0) / 3
      else
        let line = 1
      end
      let n = n + 1
    end
    let ynow = 1 / line
    let tries = tries + 1
    echo "search: vctrl $&vnow V, line $&line s"
    if abs(line - target) < 0.01 * target or tries > 3
      let done = 1
    else
      if tries = 1
        let vnext = vnow + 0.02
        if line < target
          let vnext = vnow - 0.02
        end
      else
        let vnext = vnow + (1 / target - ynow) * (vnow - vlast) / (ynow - ylast)
        let vnext = min(max(vnext, vnow - 0.05), vnow + 0.05)
      end
      let vlast = vnow
      let ylast = ynow
      let vnow = vnext
    end
  end
  if which = 0
    let vlock = vnow
    let llock = line / period
    echo "vctrl_lock_v = $&vlock"
    echo "line_lock_periods = $&llock"
    wrdata skew_lock.dat v(ckv) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xvcdl.op0) v(xvcdl.on0) v(xvcdl.op1) v(xvcdl.on1) v(xvcdl.op2) v(xvcdl.on2) v(xvcdl.op3) v(xvcdl.on3) v(xvcdl.op4) v(xvcdl.on4) v(xvcdl.op5) v(xvcdl.on5) v(xvcdl.op6) v(xvcdl.on6) v(xvcdl.op7) v(xvcdl.on7) v(xvcdl.op8) v(xvcdl.on8)
  else
    let vlong = vnow
    let llong = line / period
    echo "vctrl_long_v = $&vlong"
    echo "line_long_periods = $&llong"
    wrdata skew_long.dat v(ckv) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(xvcdl.op0) v(xvcdl.on0) v(xvcdl.op1) v(xvcdl.on1) v(xvcdl.op2) v(xvcdl.on2) v(xvcdl.op3) v(xvcdl.on3) v(xvcdl.op4) v(xvcdl.on4) v(xvcdl.op5) v(xvcdl.on5) v(xvcdl.op6) v(xvcdl.on6) v(xvcdl.op7) v(xvcdl.on7) v(xvcdl.op8) v(xvcdl.on8)
  end
  let which = which + 1
end
echo "search_runs = $&runs"
.endc
.end
