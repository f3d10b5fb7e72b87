* voltage-controlled delay line of the dll: current-mode stages, one converter per phase

.subckt vcdl CKV RUNB VCTRL READY CKB P0 P1 P2 P3 P4 P5 P6 P7 P8 VN VBP REP VREF ICONV VDDA VSS

* ckv buffer, gate and single-ended to differential
XIN CKV RUNB CKB ckp ckn VDDA VSS vcdl_input

* two shaping stages and stage 0 bring the edge to the line's own swing, stages 1 to 8 are
* the locked line, stage 9 loads p8
XS1 ckp ckn sp1 sn1 vbn VBP VDDA VSS vcdl_stage
XS2 sp1 sn1 sp2 sn2 vbn VBP VDDA VSS vcdl_stage
XS2L sp2 sn2 VSS vcdl_end
XS1L sp1 sn1 VSS vcdl_end
X0 sp2 sn2 op0 on0 vbn VBP VDDA VSS vcdl_stage
X1 op0 on0 op1 on1 vbn VBP VDDA VSS vcdl_stage
X2 op1 on1 op2 on2 vbn VBP VDDA VSS vcdl_stage
X3 op2 on2 op3 on3 vbn VBP VDDA VSS vcdl_stage
X4 op3 on3 op4 on4 vbn VBP VDDA VSS vcdl_stage
X5 op4 on4 op5 on5 vbn VBP VDDA VSS vcdl_stage
X6 op5 on5 op6 on6 vbn VBP VDDA VSS vcdl_stage
X7 op6 on6 op7 on7 vbn VBP VDDA VSS vcdl_stage
X8 op7 on7 op8 on8 vbn VBP VDDA VSS vcdl_stage
X9 op8 on8 op9 on9 vbn VBP VDDA VSS vcdl_stage
XE9 op9 on9 VSS vcdl_end
XE9C op9 on9 VSS vcdl_end

* converters, one per phase, on the reference current and held with p low while the gate is closed
XC0 op0 on0 P0 ICONV RUNB VDDA VSS vcdl_converter
XC1 op1 on1 P1 ICONV RUNB VDDA VSS vcdl_converter
XC2 op2 on2 P2 ICONV RUNB VDDA VSS vcdl_converter
XC3 op3 on3 P3 ICONV RUNB VDDA VSS vcdl_converter
XC4 op4 on4 P4 ICONV RUNB VDDA VSS vcdl_converter
XC5 op5 on5 P5 ICONV RUNB VDDA VSS vcdl_converter
XC6 op6 on6 P6 ICONV RUNB VDDA VSS vcdl_converter
XC7 op7 on7 P7 ICONV RUNB VDDA VSS vcdl_converter
XC8 op8 on8 P8 ICONV RUNB VDDA VSS vcdl_converter

* every converter output carries one slice input and one pfd input buffer: p0 and p1 drive a
* slice and the pfd, p2 to p7 a slice and a pfd dummy, p8 a slice dummy and the pfd. Each pfd
* dummy drives a copy of the pfd's clock inverter, because that load's miller charge reaches p
* (without it p1 and p8 ran 5 to 8 ps late against p2 to p7 at slow)
XD2 P2 d2 VDDA VSS vcdl_pfd_dummy
XK2 k2 d2 VDDA VSS vcdl_pfd_clock
XD3 P3 d3 VDDA VSS vcdl_pfd_dummy
XK3 k3 d3 VDDA VSS vcdl_pfd_clock
XD4 P4 d4 VDDA VSS vcdl_pfd_dummy
XK4 k4 d4 VDDA VSS vcdl_pfd_clock
XD5 P5 d5 VDDA VSS vcdl_pfd_dummy
XK5 k5 d5 VDDA VSS vcdl_pfd_clock
XD6 P6 d6 VDDA VSS vcdl_pfd_dummy
XK6 k6 d6 VDDA VSS vcdl_pfd_clock
XD7 P7 d7 VDDA VSS vcdl_pfd_dummy
XK7 k7 d7 VDDA VSS vcdl_pfd_clock
XD8 P8 VN VDDA VSS vcdl_input_dummy

* v-to-i: one control current, mirrored into separate diodes for the coarse tails and the
* fine line, so the fine line's switching does not ripple the tails' bias
XVI VCTRL vbn vpi VDDA VSS vcdl_vtoi
XCB VSS vbn VSS VSS sg13_lv_nmos w=5u l=5u  $ about 0.3 pf, the tails' own decoupling
XMPF VN vpi VDDA VDDA sg13_lv_pmos w=32u l=0.5u ng=8  $ 4:1 from the v-to-i's diode, the control current into the fine line's vn diode
XMNF VN VN VSS VSS sg13_lv_nmos w=2u l=0.5u  $ as the tails' diode
XCN VSS VN VSS VSS sg13_lv_nmos w=5u l=5u  $ about 0.3 pf, holds vn against the fine line's kicks

* converter bias from the reference, not from vctrl
XMCB ICONV ICONV VSS VSS sg13_lv_nmos w=2u l=0.5u  $ diode for the converters' own bias
XMCP VDDA readyb ICONV VSS sg13_lv_nmos w=1u l=0.13u  $ lifts the tails' gates while ready is low; from iconv alone their 2 pf takes about 40 ns

* replica half-stage and its swing reference at vdda/2; the amplifier closing the loop on vbp sits outside
XREP REP VREF vbn VBP VDDA VSS vcdl_replica

* load bias parked at the fast end until ready
XPKI readyb READY VDDA VSS vcdl_inverter
XPK VBP readyb VSS VSS sg13_lv_nmos w=1u l=0.13u  $ loads fully on, so the first edges pass a line far shorter than two periods
XCBP VDDA VBP VDDA VDDA sg13_lv_pmos w=5u l=4u  $ about 0.25 pf to vdda, the amplifier's dominant pole; supply steps leave the loads' vsg alone
.ends vcdl

* v-to-i alone, so that a bench can sweep a copy of it to find the lock voltage
.subckt vcdl_vtoi VCTRL VN VPI VDDA VSS
XMV VPI VCTRL vs VSS sg13_lv_nmos w=8u l=0.5u ng=2  $ a quarter of the control current at the density of a full branch
XRV vs VSS VSS rppd w=1u l=32.4u b=0  $ about 8.1 kohm, a little over four times the full branch's 1.8 kohm, which lifts the lock at fast above 0.35 v
XMPD VPI VPI VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2  $ low vsg, so the clamp stays above 1.4 times the lock current at ss, -40 c
XMPM VN VPI VDDA VDDA sg13_lv_pmos w=32u l=0.5u ng=8  $ 4:1, the full control current into the vn diode
XMND VN VN VSS VSS sg13_lv_nmos w=2u l=0.5u  $ vn diode, short so that the pmos mirror keeps its headroom at the clamp at ss, 85 c
.ends vcdl_vtoi

.subckt vcdl_input CKV RUNB CKB OUTP OUTN VDDA VSS
XMPI CKB CKV VDDA VDDA sg13_lv_pmos w=2u l=0.13u  $ 2:1 for equal edges, drives gate and start latch
XMNI CKB CKV VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPG1 g1 CKB VDDA VDDA sg13_lv_pmos w=2u l=0.13u  $ stacked pmos of the nor doubled
XMPG2 G RUNB g1 VDDA sg13_lv_pmos w=2u l=0.13u
XMNG1 G CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNG2 G RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw_ckb CKB VSS 1f  $ wire to gate and latch, estimate
XIN G OUTP OUTN VDDA VSS vcdl_split
.ends vcdl_input

.subckt vcdl_replica REP VREF VBN VBP VDDA VSS
XRL REP VBP VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u
XRR REP VDDA VSS rppd w=0.5u l=32u b=0  $ as a stage load
XRM REP VDDA rcs VSS sg13_lv_nmos w=1.5u l=0.13u  $ as a stage input device, fully on
XRT rcs VBN VSS VSS sg13_lv_nmos w=2u l=0.5u
XDV1 VDDA VREF VSS rppd w=0.5u l=150u b=0  $ about 75 kohm each, 8 ua
XDV2 VREF VSS VSS rppd w=0.5u l=150u b=0
.ends vcdl_replica

* nmos pair, poly load with a pmos on vbp in parallel, split tail with capacitive degeneration
.subckt vcdl_stage INP INN OUTP OUTN VBN VBP VDDA VSS
XM1 OUTN INP cs1 VSS sg13_lv_nmos w=1.5u l=0.13u  $ lock near 80 ua with the next stage and one converter as load
XM2 OUTP INN cs2 VSS sg13_lv_nmos w=1.5u l=0.13u
XMT1 cs1 VBN VSS VSS sg13_lv_nmos w=1u l=0.5u  $ half a vn diode each
XMT2 cs2 VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XRS cs1 cs2 VSS rppd w=0.5u l=24u b=0  $ about 12 kohm, dc gain under one, so a duty error decays along the line
XCS cs1 cs2 cap_cmim w=7.07u l=7.07u  $ about 75 ff. The tails hold the static state's offset after the gate opens, and with 150 ff the long end lost edges for 10 ns
XR1 OUTN VDDA VSS rppd w=0.5u l=32u b=0  $ about 16 kohm, so the loads still conduct at a line of 1.3 periods
XR2 OUTP VDDA VSS rppd w=0.5u l=32u b=0
XL1 OUTN VBP VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u  $ wide enough to hold the swing at the clamp current at slow
XL2 OUTP VBP VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u
Cw1 OUTP VSS 0.5f  $ wire, estimate
Cw2 OUTN VSS 0.5f
.ends vcdl_stage

* cmos to differential, equal depth on both sides and a weak cross-coupled pair to align them
.subckt vcdl_split A OUTP OUTN VDDA VSS
XP1 a1 A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XN1 a1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 OUTP a1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u  $ drives one side of the first shaping stage
XN2 OUTP a1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XTN A VDDA b1 VSS sg13_lv_nmos w=0.5u l=0.13u  $ pass gate stands in for the other side's first inverter
XTP A VSS b1 VDDA sg13_lv_pmos w=1u l=0.13u
XP3 OUTN b1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XN3 OUTN b1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XKP1 OUTN OUTP VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u  $ weak, pulls the two crossings together
XKN1 OUTN OUTP VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XKP2 OUTP OUTN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XKN2 OUTP OUTN VSS VSS sg13_lv_nmos w=0.25u l=0.13u
.ends vcdl_split

* gate load of one pair input, for a stage or converter that is not there
.subckt vcdl_end P N VSS
XMP VSS P VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMN VSS N VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends vcdl_end

* differential to cmos, dc-coupled, true ckv at p: the on side of the pair feeds a pmos mirror whose
* output meets the op side on a, so a crosses at the phases' crossing; one inverter drives p
.subckt vcdl_converter INP INN P ICONV RUNB VDDA VSS
XM1 a INP s VSS sg13_lv_nmos w=1u l=0.2u  $ 0.2 um2 as a stage input, kept narrow because the miller charge from a dominates a phase node's load
XM2 d INN s VSS sg13_lv_nmos w=1u l=0.2u
XMR d RUNB s VSS sg13_lv_nmos w=0.5u l=0.13u  $ takes the tail while the line is idle, so p rests low
XT s ICONV VSS VSS sg13_lv_nmos w=2u l=2u m=6  $ four times the iconv diode's length, so the tail spreads far less over the corners than iconv
XPD d d VDDA VDDA sg13_lv_pmos w=1u l=0.13u  $ small, so the mirror pole stays well above the edge rate
XPM a d VDDA VDDA sg13_lv_pmos w=1.4u l=0.13u  $ 1.4:1 speeds the rise of a at ss, where the slow mirror stretches p, at the cost of duty at ff
XO a P VDDA VSS vcdl_converter_driver
.ends vcdl_converter

.subckt vcdl_converter_driver A Y VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=1u l=0.13u  $ strong pull-up for the rising p, whose delay is the one bounded
XMN Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends vcdl_converter_driver

* symmetric ota, output rises with inp
.subckt vcdl_replica_amp INP INN OUT IREF VDDA VSS
XMD IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u  $ 1:1 with the bias current
XMT tail IREF VSS VSS sg13_lv_nmos w=2u l=1u
XM1 left INP tail VSS sg13_lv_nmos w=4u l=0.5u  $ weak inversion, inputs near 0.6 vdda
XM2 right INN tail VSS sg13_lv_nmos w=4u l=0.5u
XM3 left left VDDA VDDA sg13_lv_pmos w=2u l=0.5u
XM4 right right VDDA VDDA sg13_lv_pmos w=2u l=0.5u
XM5 mirror right VDDA VDDA sg13_lv_pmos w=2u l=0.5u
XM6 OUT left VDDA VDDA sg13_lv_pmos w=2u l=0.5u
XM7 mirror mirror VSS VSS sg13_lv_nmos w=1u l=0.5u  $ short enough that its pole sits well above the replica loop's crossover
XM8 OUT mirror VSS VSS sg13_lv_nmos w=1u l=0.5u
.ends vcdl_replica_amp

.subckt vcdl_inverter Y A VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends vcdl_inverter

* copy of a slice's input buffer with the input stage it drives, for the slice that p8 does
* not drive; fine_slice in the fine line holds the real one
.subckt vcdl_input_dummy A VN VDDA VSS
XAP a1 A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN a1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAP2 a2 a1 VDDA VDDA sg13_lv_pmos w=1.6u l=0.13u
XAN2 a2 a1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XIP o a2 VDDA VDDA sg13_lv_pmos w=1.4u l=0.13u
XIN o a2 no VSS sg13_lv_nmos w=1.2u l=0.13u
XIS no VN VSS VSS sg13_lv_nmos w=4.2u l=0.5u ng=2
.ends vcdl_input_dummy

* copy of the pfd's clock inverter
.subckt vcdl_pfd_clock Y A VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends vcdl_pfd_clock

* copy of the pfd's input buffer
.subckt vcdl_pfd_dummy A Y VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends vcdl_pfd_dummy
