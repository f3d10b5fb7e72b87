.subckt bias EN READY IPUMP ISERVO IBUFFER IREPLICA ICONV VDDA VSS

* enable
XMENP enb EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ en comes from vddd, within 0.1 v of vdda
XMENN enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ static logic, minimum
XMOFFP pgate EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ holds the pmos gates at vdda while disabled
XMOFFN ngate enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ same for the nmos gates

* beta multiplier
XMP1 ngate pgate VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=2 $ two 5 ua units, l=1u keeps the gate load and start time low
XMP2 pgate pgate VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=2 $ matches xmp1
XMN1 ngate ngate VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 $ unit device
XMN2 pgate ngate vr VSS sg13_lv_nmos w=2u l=1u ng=1 m=4 $ k=4
XR1 vr VSS VSS rppd w=1u l=40u b=0 m=1 $ sets 10 ua per branch at typical

* start-up
XMSP start enb VDDA VDDA sg13_lv_pmos w=0.3u l=10u ng=1 m=1 $ weak pull-up, about 1 ua while running
XMSS start ngate VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1 $ overpowers xmsp once the core conducts
XMSD start enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ static logic, minimum
XMSI pgate start ngate VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 $ kicks pgate down and ngate up from the zero state

* ready detector
* the comparison is fed from the nmos side of the core: during a cold ramp pgate lags vdda, so
* a copy taken from pgate conducts before the core does and raised a false ready
XMDA mirror ngate VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 $ copy of the core's nmos diode
XMDM mirror mirror VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=1
XMDP sense mirror VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=2 $ twice the branch current
XMDN sense ngate vsense VSS sg13_lv_nmos w=2u l=1u ng=1 m=4 $ k=4 against twice the current, four times the old margin
XR2 vsense VSS VSS rppd w=1u l=49u b=0 m=1 $ trips near 0.8 of the settled current on a cold ramp
XMDOFF sense enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ static logic, minimum
XMI1P senseb sense VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ first inverter, minimum
XMI1N senseb sense VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* hysteresis, and a power-up state of not ready
XMKP sense senseb VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1 m=1 $ weak keeper both ways, ready does not dip once it has risen
XMKN sense senseb VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 m=1
XCS sense VSS cap_cmim w=6u l=6u $ about 55 ff, holds sense near vss while the ramp is too low to drive it
XCSB VDDA senseb cap_cmim w=6u l=6u $ and senseb near vdda; mos capacitors lose most of their value below threshold

XMI2P READY senseb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ drives the start logic and the clamps
XMI2N READY senseb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCR READY VSS cap_cmim w=6u l=6u $ holds ready low on a cold ramp, before its inverter can

* outputs, 5 ua per unit at typical
XMOP IPUMP pgate VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=8 $ pump current, 40 ua: loop gain about 0.02 per cycle with 0.5 pf
XMOS ISERVO pgate VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=1 $ servo amplifier tail
XMOB IBUFFER pgate VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=2 $ idle buffer tail, sets how much it can source or sink
XMOR IREPLICA pgate VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=2 $ replica amplifier tail, 10 ua, fast enough inside the dll loop
XMOC ICONV pgate VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=8 $ converter bias, 40 ua, independent of vctrl; dense enough that six long tail units serve a converter
.ends bias
