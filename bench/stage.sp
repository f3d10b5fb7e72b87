guatap coarse stage at both ends of its range: vctrl at vdda (fastest) and at 0.35 v (slowest)

.include ../spice/bias.spice
.include ../spice/vcdl.spice

.param vdd=1.2 vddd=1.2

VA vdda 0 {vdd}
VD vddd 0 {vddd}
VDRV vdrv 0 {vdd}

* dco clock through a kit buffer
VCK ck 0 pulse(0 {vdd} 0 20p 20p 188.333p 416.667p)
XCKB ckv ck vdrv 0 sg13g2_buf_4

* control voltage at each end of its window, through a source resistance
VFAST cfast 0 {vdd}
RFAST cfast vfast 1k
VSLOW cslow 0 0.35
RSLOW cslow vslow 1k

* two lines, each with its own bias and replica amplifier; the start gate is open from the beginning
XBF vddd readyf ipf isf ibf irf icf vdda 0 bias
XVF ckv 0 vfast readyf ckbf pf0 pf1 pf2 pf3 pf4 pf5 pf6 pf7 pf8 vnf vbpf repf vreff icf vdda 0 vcdl
XAF repf vreff vbpf irf vdda 0 vcdl_replica_amp
XBS vddd readys ips iss ibs irs ics vdda 0 bias
XVS ckv 0 vslow readys ckbs ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 ps8 vns vbps reps vrefs ics vdda 0 vcdl
XAS reps vrefs vbps irs vdda 0 vcdl_replica_amp

* slice and pfd inputs on the converter outputs
XLF0 pf0 vnf vdda 0 vcdl_input_dummy
XLF1 pf1 vnf vdda 0 vcdl_input_dummy
XLF2 pf2 vnf vdda 0 vcdl_input_dummy
XLF3 pf3 vnf vdda 0 vcdl_input_dummy
XLF4 pf4 vnf vdda 0 vcdl_input_dummy
XLF5 pf5 vnf vdda 0 vcdl_input_dummy
XLF6 pf6 vnf vdda 0 vcdl_input_dummy
XLF7 pf7 vnf vdda 0 vcdl_input_dummy
XLF8 pf8 vnf vdda 0 vcdl_input_dummy
XLS0 ps0 vns vdda 0 vcdl_input_dummy
XLS1 ps1 vns vdda 0 vcdl_input_dummy
XLS2 ps2 vns vdda 0 vcdl_input_dummy
XLS3 ps3 vns vdda 0 vcdl_input_dummy
XLS4 ps4 vns vdda 0 vcdl_input_dummy
XLS5 ps5 vns vdda 0 vcdl_input_dummy
XLS6 ps6 vns vdda 0 vcdl_input_dummy
XLS7 ps7 vns vdda 0 vcdl_input_dummy
XLS8 ps8 vns vdda 0 vcdl_input_dummy

* four stages, phi1 to phi5, stay shorter than one period at both ends
.tran 2p 8n 5n
.control
save v(xvf.op1) v(xvf.on1) v(xvf.op5) v(xvf.on5) v(xvs.op1) v(xvs.on1) v(xvs.op5) v(xvs.on5)
run
let period = 416.667e-12
let df1 = v(xvf.op1) - v(xvf.on1)
let df5 = v(xvf.op5) - v(xvf.on5)
let ds1 = v(xvs.op1) - v(xvs.on1)
let ds5 = v(xvs.op5) - v(xvs.on5)
meas tran f1 when df1=0 rise=1 td=6n
meas tran f5 when df5=0 rise=1 td=6n
meas tran s1 when ds1=0 rise=1 td=6n
meas tran s5 when ds5=0 rise=1 td=6n
let fline = f5 - f1
let sline = s5 - s1
if fline < 0
  let fline = fline + period
end
if sline < 0
  let sline = sline + period
end
let fastest = fline / 4 * 1e12
let slowest = sline / 4 * 1e12
echo "fastest_ps = $&fastest"
echo "slowest_ps = $&slowest"
.endc
.end
