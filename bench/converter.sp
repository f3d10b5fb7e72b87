guatap differential to cmos converter driven by the front of the coarse line, at the clamp and where the line is 1.3 periods long

.include ../spice/bias.spice
.include ../spice/vcdl.spice
.include ../spice/pfd.spice

.param vdd=1.2 vddd=1.2

VA vdda 0 {vdd}
VD vddd 0 {vddd}
VDRV vdrv 0 {vdd}

* converter under test on a supply of its own, so its current can be read
VC vddc 0 {vdd}

* dco clock, 20 ps edges through a kit buffer
VCK ck 0 pulse(0 {vdd} 0 20p 20p 188.333p 416.667p)
XCKB ckv ck vdrv 0 sg13g2_buf_4

* gate open for 7.5 ns, then closed so that the idle line can be watched
VRUN run 0 pwl(0 0 7.5n 0 7.52n {vdd})
RRUN run runb 1k

* bias block and control voltage through a source resistance
XBIAS vddd ready ipump iservo ibuffer ireplica iconv vdda 0 bias
VCT hold 0 {vdd}
RCT hold vctrl 1k

* front of the line: input cell, two shaping stages, stages 0 to 3
XIN ckv runb ckb ckp ckn vdda 0 vcdl_input
XS1 ckp ckn sp1 sn1 vbn vbp vdda 0 vcdl_stage
XS1L sp1 sn1 0 vcdl_end
XS2 sp1 sn1 sp2 sn2 vbn vbp vdda 0 vcdl_stage
XS2L sp2 sn2 0 vcdl_end
X0 sp2 sn2 op0 on0 vbn vbp vdda 0 vcdl_stage
X1 op0 on0 op1 on1 vbn vbp vdda 0 vcdl_stage
X2 op1 on1 op2 on2 vbn vbp vdda 0 vcdl_stage
X3 op2 on2 op3 on3 vbn vbp vdda 0 vcdl_stage
XE3 op3 on3 0 vcdl_end
XE3C op3 on3 0 vcdl_end

* converters on phases 0 to 2, the one on phase 1 under test
XC0 op0 on0 p0 iconv runb vdda 0 vcdl_converter
XC1 op1 on1 p1 iconv runb vddc 0 vcdl_converter
XC2 op2 on2 p2 iconv runb vdda 0 vcdl_converter

* each converter output carries one slice input and one pfd input buffer
XL0 p0 vbn vdda 0 vcdl_input_dummy
XF0 f0 p0 vdda 0 pfd_inv_in
XL1 p1 vbn vdda 0 vcdl_input_dummy
XF1 f1 p1 vdda 0 pfd_inv_in
XL2 p2 vbn vdda 0 vcdl_input_dummy
XF2 f2 p2 vdda 0 pfd_inv_in

* tail and converter bias, replica and its amplifier as in vcdl
XVI vctrl vbn vpi vdda 0 vcdl_vtoi
XCB 0 vbn 0 0 sg13_lv_nmos w=5u l=5u
XMCB iconv iconv 0 0 sg13_lv_nmos w=2u l=0.5u
XREP rep vref vbn vbp vdda 0 vcdl_replica
XCBP vdda vbp vdda vdda sg13_lv_pmos w=4u l=4u
XAMP rep vref vbp ireplica vdda 0 vcdl_replica_amp

* trip point of the converter's output stage, from a copy with its input tied to its output
XTRIP trip trip vdda 0 vcdl_converter_driver

.control
* numbers carried from one run to the next are kept as variables, because every run starts
* a new plot and leaves the vectors of the last one behind
set period = 416.667e-12
set target = 68e-12
set count = 8

* settled window of 8 ckv cycles, and the idle window after the gate closes; at ss, -40 c near
* 68 ps a stage the line itself takes about 3.3 ns to reach its own swing
set from = 4e-9
set to = 7.333e-9
set idle_from = 9e-9
set idle_to = 9.5e-9

save v(op0) v(on0) v(op1) v(on1) v(p1) v(xc1.a) v(trip) v(vdda) i(vc)

* the first point is the clamp, with vctrl at vdda; the second is found by a bounded search
set point = 0
while $point < 2
  if $point = 1
    set vlow = 0
    set dlow = 0
    set vhigh = 0
    set dhigh = 0
    let v = $vset/2
    set vnext = $&v
    set step = 0
    set vbest = 0
    set ebest = 1
    while $step < 7
      alter vct dc=$vnext
      tran 2p 6.6n
      let dphi0 = v(op0) - v(on0)
      let dphi1 = v(op1) - v(on1)
      let c0a = -1
      let c1a = -1
      let c0b = -1
      let c1b = -1
      meas tran c0a when dphi0=0 rise=1 td=$from
      meas tran c1a when dphi1=0 rise=1 td=$&c0a
      meas tran c0b when dphi0=0 rise=4 td=$from
      meas tran c1b when dphi1=0 rise=1 td=$&c0b
      let stage = ((c1a - c0a) + (c1b - c0b))/2
      meas tran swing pp dphi1 from=$from to=6.6n

      * a line that has stopped counts as too slow, and so does one whose phases have shrunk under
      * 0.1 v peak to peak, where a few crossings still give a short stage time
      if c0a < 0 or c1a < 0 or c0b < 0 or c1b < 0 or swing < 0.1
        let stage = 1e-9
      end
      let err = abs(stage - $target)
      if err < $ebest
        set vbest = $vnext
        set ebest = $&err
      end
      if stage > $target
        set vlow = $vnext
        set dlow = $&stage
      else
        set vhigh = $vnext
        set dhigh = $&stage
      end
      let step = $step + 1
      if abs(stage - $target) < 0.3e-12
        let step = 7
      end
      set step = $&step

      * regula falsi on the inverse delay once the point is bracketed, halving while the slow end
      * is a stopped line, steps of a tenth before
      if $vlow > 0 and $vhigh > 0
        let v = $vlow + (1/$target - 1/$dlow)*($vhigh - $vlow)/(1/$dhigh - 1/$dlow)
        if $dlow > 0.5e-9
          let v = ($vlow + $vhigh)/2
        end
      else
        if $vlow > 0
          let v = $vlow + $vset/10
        else
          let v = $vhigh - $vset/10
        end
      end
      set vnext = $&v
    end
    set vset = $vbest
    alter vct dc=$vset
  end

  tran 2p 9.5n
  let supply = v(vdda)[length(v(vdda))-1]
  if $point = 0
    set vset = $&supply
  end
  let half = supply/2
  let dphi0 = v(op0) - v(on0)
  let dphi1 = v(op1) - v(on1)
  let c0a = -1
  let c1a = -1
  let c0b = -1
  let c1b = -1
  meas tran c0a when dphi0=0 rise=1 td=$from
  meas tran c1a when dphi1=0 rise=1 td=$&c0a
  meas tran c0b when dphi0=0 rise=4 td=$from
  meas tran c1b when dphi1=0 rise=1 td=$&c0b
  let stage_ps = ((c1a - c0a) + (c1b - c0b))/2*1e12
  let stopped = (c0a lt 0) | (c1a lt 0) | (c0b lt 0) | (c1b lt 0)
  let vctrl_v = $vset

  * delays from the stage's crossing to p1 at half the supply, and the duty cycle, over four
  * cycles; a cycle whose p1 edge is missing or a period late is left out
  let risesum = 0
  let fallsum = 0
  let dutysum = 0
  let good = 0
  let k = 1
  while k <= 4
    let cr = -1
    let pr = -1
    let cf = -1
    let pf = -1
    let pn = -1
    meas tran cr when dphi1=0 rise=$&k td=$from
    meas tran pr when v(p1)=half rise=1 td=$&cr
    meas tran cf when dphi1=0 fall=1 td=$&cr
    meas tran pf when v(p1)=half fall=1 td=$&cf
    meas tran pn when v(p1)=half rise=1 td=$&pf
    if cr > 0 and pr > 0 and cf > 0 and pf > 0 and pn > 0
      if pr - cr < $period and pf - cf < $period
        let risesum = risesum + pr - cr
        let fallsum = fallsum + pf - cf
        let dutysum = dutysum + (pf - pr)/(pn - pr)
        let good = good + 1
      end
    end
    let k = k + 1
  end
  if good > 0
    let rise_ps = risesum/good*1e12
    let fall_ps = fallsum/good*1e12
    let duty_pct = dutysum/good*100
  end

  * output stage input against the stage's own trip point
  meas tran nmax max v(xc1.a) from=$from to=$to
  meas tran nmin min v(xc1.a) from=$from to=$to
  meas tran vtrip avg v(trip) from=$from to=$to
  let above_mv = (nmax - vtrip)*1e3
  let below_mv = (vtrip - nmin)*1e3

  meas tran pidle max v(p1) from=$idle_from to=$idle_to
  let idle_mv = pidle*1e3
  meas tran iavg avg i(vc) from=$from to=$to
  let current_ua = -iavg*1e6

  * full edges of p1 in the window: rises through 80 % and falls through 20 % of the supply
  let hi = v(p1) gt 0.8*supply
  let lo = v(p1) lt 0.2*supply
  let inside = (time gt $from) and (time lt $to)
  let n = length(hi)
  let ups = ((hi[1,n-1] - hi[0,n-2]) gt 0.5) and inside[1,n-1]
  let downs = ((lo[1,n-1] - lo[0,n-2]) gt 0.5) and inside[1,n-1]
  let nrise = mean(ups)*(n-1)
  let nfall = mean(downs)*(n-1)
  let passed = nrise
  if nfall < passed
    let passed = nfall
  end
  let lost = $count - passed

  if $point = 0
    set name = clamp
  else
    set name = long
  end
  echo "{$name}_vctrl_v = $&vctrl_v"
  if stopped = 0
    echo "{$name}_stage_ps = $&stage_ps"
  end
  echo "{$name}_edges_passed = $&passed"
  echo "{$name}_edges_lost = $&lost"

  * no delay or duty cycle is printed where p1 passed no edge
  if good > 0
    echo "{$name}_rise_delay_ps = $&rise_ps"
    echo "{$name}_fall_delay_ps = $&fall_ps"
    echo "{$name}_duty_pct = $&duty_pct"
  end
  echo "{$name}_above_trip_mv = $&above_mv"
  echo "{$name}_below_trip_mv = $&below_mv"
  echo "{$name}_idle_mv = $&idle_mv"
  echo "{$name}_current_ua = $&current_ua"
  let p = $point + 1
  set point = $&p
end
.endc
.end
