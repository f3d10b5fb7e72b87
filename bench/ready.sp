guatap start logic: ready raised at one phase of ckv, line starting from its fastest setting

.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp.spice
.include ../spice/cp_amp.spice
.include ../spice/vcdl.spice
.param vdd=1.2 vddd=1.2 ready_ps=0

VA vdda 0 {vdd}
VDRV vdrv 0 {vdd}

* dco clock through a kit buffer
VCK ck 0 pulse(0 {vdd} 0 20p 20p 188.333p 416.667p)
XCKB ckv ck vdrv 0 sg13g2_buf_4

* ready from the bench, 3 ns plus the swept phase, through a kit buffer
VRD rd0 0 pwl(0 0 {3n + ready_ps*1p} 0 {3n + ready_ps*1p + 20p} {vdd})
XRDB ready rd0 vdrv 0 sg13g2_buf_1

* bias for the pump currents; its own ready output is not used here
XBIAS vdda ready_bias ipump iservo ibuffer ireplica iconv vdda 0 bias

XPFD p0 p1 p8 ckb ready runb up upb dn dnb vdda 0 pfd
XCP up upb dn dnb ready vctrl ipump vbp replica idle vdda 0 cp
XSERVO replica vctrl vbp iservo vdda 0 cp_amp
XBUFFER vctrl idle idle ibuffer vdda 0 cp_amp
XVCDL ckv runb vctrl ready ckb p0 p1 p2 p3 p4 p5 p6 p7 p8 vn vbp_line replica_line vref_line iconv vdda 0 vcdl
XREPLICA replica_line vref_line vbp_line ireplica vdda 0 vcdl_replica_amp

* slice buffer inputs in place of the fine line
XS0 p0 vn vdda 0 vcdl_input_dummy
XS1 p1 vn vdda 0 vcdl_input_dummy
XS2 p2 vn vdda 0 vcdl_input_dummy
XS3 p3 vn vdda 0 vcdl_input_dummy
XS4 p4 vn vdda 0 vcdl_input_dummy
XS5 p5 vn vdda 0 vcdl_input_dummy
XS6 p6 vn vdda 0 vcdl_input_dummy
XS7 p7 vn vdda 0 vcdl_input_dummy

.tran 20p 25n
.meas tran vctrl_start find v(vctrl) at=5n
.meas tran vctrl_end find v(vctrl) at=25n
.meas tran pull_mv param='(vctrl_start - vctrl_end)*1e3'
.end
