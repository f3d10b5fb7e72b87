* circuit of the start-up benches, fed by each deck's own supplies

.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp.spice
.include ../spice/cp_amp.spice
.include ../spice/vcdl.spice

* drivers and loads on supplies of their own, already up
VDRV vdrv 0 {vdd}
VDRVD vdrvd 0 {vddd}

* dco clock running from the start
VCK ck 0 pulse(0 {vdd} 0 20p 20p 188.333p 416.667p)
XCKB ckv ck vdrv 0 sg13g2_buf_4

* the coarse loop alone: the fine line and the sampler only load p0 to p7 and vn here
XBIAS vddd ready ipump iservo ibuffer ireplica iconv vdda 0 bias
XPFD p0 p1 p8 ckb ready runb up upb dn dnb vdda 0 pfd
XCP up upb dn dnb ready vctrl ipump vbp replica idle vdda 0 cp
XSERVO replica vctrl vbp iservo vdda 0 cp_amp
XBUFFER vctrl idle idle ibuffer vdda 0 cp_amp
XVCDL ckv runb vctrl ready ckb p0 p1 p2 p3 p4 p5 p6 p7 p8 vn vbp_line replica_line vref_line iconv vdda 0 vcdl
XREPLICA replica_line vref_line vbp_line ireplica vdda 0 vcdl_replica_amp

* slice input stages, and the fine line's element starving gates on vn
XS0 p0 vn vdda 0 vcdl_input_dummy
XS1 p1 vn vdda 0 vcdl_input_dummy
XS2 p2 vn vdda 0 vcdl_input_dummy
XS3 p3 vn vdda 0 vcdl_input_dummy
XS4 p4 vn vdda 0 vcdl_input_dummy
XS5 p5 vn vdda 0 vcdl_input_dummy
XS6 p6 vn vdda 0 vcdl_input_dummy
XS7 p7 vn vdda 0 vcdl_input_dummy
XFN 0 vn 0 0 sg13_lv_nmos w=3.5u l=0.5u ng=2 m=32

* control current: a copy of the v-to-i on vctrl, one gate more as a second channel would add;
* the meter carries its two branches, a quarter of the control current and the whole of it
VMETER vdda meter 0
XCOPY vctrl copyn copyp meter 0 vcdl_vtoi
