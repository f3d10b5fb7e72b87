.subckt cp UP UPB DN DNB READY VCTRL IBIAS VBP REPLICA IDLE VDDA VSS

* dn sources
XMNR IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1 $ 1:1 with the pump current from bias
XMND dncommon IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1 $ l=2u for matching with the replica, w for headroom at vctrl 0.35 v
XMNRR dnreplica IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1 $ matches xmnd

* up sources, gate servoed
XMPU upcommon VBP VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 m=1 $ l=2u for matching, w for headroom at vctrl vdda-0.35 v
XMPUR upreplica VBP VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 m=1 $ matches xmpu

* steering switches
XSU VCTRL UPB upcommon VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ twice the dn switch: at ss, -40 c a 0.5 um switch leaves the up source in triode
XSUB IDLE UP upcommon VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ matches xsu
XSD VCTRL DN dncommon VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ small: common node charge sets the pulse error
XSDB IDLE DNB dncommon VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ matches xsd

* replica branch, switches held on
XSUR REPLICA VSS upreplica VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ same drop as xsu
XSDR REPLICA VDDA dnreplica VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ same drop as xsd

* servo compensation
* the servo amplifier outside this cell drives vbp so that replica sits at vctrl
XCC VBP compensation cap_cmim w=24u l=24u $ 0.86 pf miller capacitor across the replica pmos
XRZ compensation REPLICA VSS rppd w=1u l=60u b=0 m=1 $ about 16 kohm, moves the zero into the left half plane

* idle and loop capacitors
* a second cp_amp outside this cell holds idle at vctrl as a follower
XCI IDLE VDDA cap_cmim w=24u l=24u $ 0.86 pf, sets the buffer bandwidth
XCL VCTRL VDDA cap_cmim w=18.2u l=18.2u $ 0.5 pf loop capacitor

* reset
* the servo can't follow vctrl up to vdda and would pull vbp to about 0.2 v, so the up source
* would leave reset far too strong. vbp is parked on a diode copy while ready is low.
XCLAMP VCTRL READY VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ holds vctrl within about 10 mv of vdda against the pump
XPARK VBP READY park VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ passes about 0.6 v, a pmos is enough
XMPP park park VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 m=1 $ quarter-size copy of the up source
XMNP park IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1 $ quarter of the pump current
.ends cp
