* voltage-controlled delay line of the dll: current-mode stages, one converter per phase

.subckt vcdl CKV RUNB VCTRL READY CKB P0 P1 P2 P3 P4 P5 P6 P7 P8 VN VP VBP REP VREF ICONV VDDA VSS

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

* converters, one per phase
* the line keeps the ac-coupled converter: vcdl_converter below does not yet hold the working
* range and is probed on its own bench
XC0 op0 on0 P0 VN VP VDDA VSS vcdl_converter_ac
XC1 op1 on1 P1 VN VP VDDA VSS vcdl_converter_ac
XC2 op2 on2 P2 VN VP VDDA VSS vcdl_converter_ac
XC3 op3 on3 P3 VN VP VDDA VSS vcdl_converter_ac
XC4 op4 on4 P4 VN VP VDDA VSS vcdl_converter_ac
XC5 op5 on5 P5 VN VP VDDA VSS vcdl_converter_ac
XC6 op6 on6 P6 VN VP VDDA VSS vcdl_converter_ac
XC7 op7 on7 P7 VN VP VDDA VSS vcdl_converter_ac
XC8 op8 on8 P8 VN VP VDDA VSS vcdl_converter_ac

* every converter output carries one slice input and one pfd input buffer: p1 to p7 drive a
* slice and a pfd dummy, p8 a slice dummy and the pfd, p0 a slice and the pfd
XD1 P1 d1 VDDA VSS vcdl_pfd_dummy
XD2 P2 d2 VDDA VSS vcdl_pfd_dummy
XD3 P3 d3 VDDA VSS vcdl_pfd_dummy
XD4 P4 d4 VDDA VSS vcdl_pfd_dummy
XD5 P5 d5 VDDA VSS vcdl_pfd_dummy
XD6 P6 d6 VDDA VSS vcdl_pfd_dummy
XD7 P7 d7 VDDA VSS vcdl_pfd_dummy
XD8 P8 VN VDDA VSS vcdl_input_dummy

* v-to-i: one control current, mirrored into separate diodes for the coarse tails and the
* fine line, so the fine line's switching does not ripple the tails' bias
XVI VCTRL vbn vpi VDDA VSS vcdl_vtoi
XCB VSS vbn VSS VSS sg13_lv_nmos w=5u l=5u  $ about 0.3 pf, the tails' own decoupling
XMPF VN vpi VDDA VDDA sg13_lv_pmos w=36u l=0.5u ng=9  $ 1:1 into the fine line's vn diode
XMNF VN VN VSS VSS sg13_lv_nmos w=2u l=0.5u  $ as the tails' diode
XMFT VP VN VSS VSS sg13_lv_nmos w=2u l=0.5u  $ copy into the vp diode
XMFD VP VP VDDA VDDA sg13_lv_pmos w=4u l=0.5u  $ vp diode, the fine line's pmos reference
XCN VSS VN VSS VSS sg13_lv_nmos w=5u l=5u  $ about 0.3 pf each, holds vn and vp against the fine line's kicks
XCP VDDA VP VDDA VDDA sg13_lv_pmos w=5u l=5u

* converter bias from the reference, not from vctrl
XMCB ICONV ICONV VSS VSS sg13_lv_nmos w=2u l=0.5u  $ diode for the converters' own bias

* replica half-stage and its swing reference at vdda/2; the amplifier closing the loop on vbp sits outside
XREP REP VREF vbn VBP VDDA VSS vcdl_replica

* load bias parked at the fast end until ready
XPKI readyb READY VDDA VSS vcdl_inverter
XPK VBP readyb VSS VSS sg13_lv_nmos w=1u l=0.13u  $ loads fully on, so the first edges pass a line far shorter than two periods
XCBP VDDA VBP VDDA VDDA sg13_lv_pmos w=4u l=4u  $ about 0.2 pf to vdda, the amplifier's dominant pole; supply steps leave the loads' vsg alone
.ends vcdl

* v-to-i alone, so that a bench can sweep a copy of it to find the lock voltage
.subckt vcdl_vtoi VCTRL VN VPI VDDA VSS
XMV VPI VCTRL vs VSS sg13_lv_nmos w=32u l=0.5u ng=8  $ wide, so the lock sits low enough in the window at slow
XRV vs VSS VSS rppd w=1u l=7.2u b=0  $ about 1.8 kohm, keeps the lock at slow below vdda - 0.35 v
XMPD VPI VPI VDDA VDDA sg13_lv_pmos w=36u l=0.5u ng=9  $ low vsg, so the clamp stays above 1.4 times the lock current at ss, -40 c
XMPM VN VPI VDDA VDDA sg13_lv_pmos w=36u l=0.5u ng=9  $ 1:1 into the vn diode
XMND VN VN VSS VSS sg13_lv_nmos w=2u l=0.5u  $ vn diode, short so that the pmos mirror keeps its headroom at the clamp at ss, 85 c
.ends vcdl_vtoi

.subckt vcdl_input CKV RUNB CKB OUTP OUTN VDDA VSS
XMPI CKB CKV VDDA VDDA sg13_lv_pmos w=2u l=0.13u  $ 2:1 for equal edges, drives gate and start latch
XMNI CKB CKV VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPG1 g1 CKB VDDA VDDA sg13_lv_pmos w=4u l=0.13u  $ stacked pmos of the nor doubled
XMPG2 G RUNB g1 VDDA sg13_lv_pmos w=4u l=0.13u
XMNG1 G CKB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMNG2 G RUNB VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw_ckb CKB VSS 1f  $ wire to gate and latch, estimate
XIN G OUTP OUTN VDDA VSS vcdl_split
.ends vcdl_input

.subckt vcdl_replica REP VREF VBN VBP VDDA VSS
XRL REP VBP VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u
XRR REP VDDA VSS rppd w=0.5u l=24u b=0  $ as a stage load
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
XCS cs1 cs2 cap_cmim w=10u l=10u  $ about 150 ff, well under 1/gm at 2.4 ghz
XR1 OUTN VDDA VSS rppd w=0.5u l=24u b=0  $ about 12 kohm, sets the slow end
XR2 OUTP VDDA VSS rppd w=0.5u l=24u b=0
XL1 OUTN VBP VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u  $ wide enough to hold the swing at the clamp current at slow
XL2 OUTP VBP VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u
Cw1 OUTP VSS 0.5f  $ wire, estimate
Cw2 OUTN VSS 0.5f
.ends vcdl_stage

* cmos to differential, equal depth on both sides and a weak cross-coupled pair to align them
.subckt vcdl_split A OUTP OUTN VDDA VSS
XP1 a1 A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XN1 a1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 OUTP a1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u  $ drives one side of stage 0
XN2 OUTP a1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XTN A VDDA b1 VSS sg13_lv_nmos w=0.5u l=0.13u  $ pass gate stands in for the other side's first inverter
XTP A VSS b1 VDDA sg13_lv_pmos w=1u l=0.13u
XP3 OUTN b1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XN3 OUTN b1 VSS VSS sg13_lv_nmos w=1u l=0.13u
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

* differential to cmos, true ckv at p: a resistor-loaded pair, ac-coupled into two push-pull
* comparators biased at a fixed current, so each trips about its own input's mean at every corner
.subckt vcdl_converter_ac INP INN P VBN VPB VDDA VSS

* input pair
XM1 pre1 INP tail VSS sg13_lv_nmos w=1.5u l=0.13u  $ 0.2 um2, the most a phase node can take
XM2 pre2 INN tail VSS sg13_lv_nmos w=1.5u l=0.13u
XMT tail VBN VSS VSS sg13_lv_nmos w=2u l=0.5u
XR1 VDDA pre1 VSS rppd w=0.5u l=19u b=0  $ about 9.5 kohm, 0.4 v swing at every corner
XR2 VDDA pre2 VSS rppd w=0.5u l=19u b=0

* comparator nmos bias, same length as the comparator nmos
XBP bias_n VPB VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u  $ i/8
XBN bias_n bias_n VSS VSS sg13_lv_nmos w=0.22u l=0.26u

* ac coupling, pseudo-resistors of 100 kohm and more to the bias
XCN1 pre1 gate_n1 cap_cmim w=1.8u l=1.8u  $ about 5 ff, several times the gate
XCP1 pre1 gate_p1 cap_cmim w=1.8u l=1.8u
XRN1 bias_n VSS gate_n1 VDDA sg13_lv_pmos w=0.15u l=1u
XRM1 bias_n VDDA gate_n1 VSS sg13_lv_nmos w=0.15u l=2u  $ cancels the rectification of xrn1 at ff
XRP1 VPB VDDA gate_p1 VSS sg13_lv_nmos w=0.15u l=3u
XCN2 pre2 gate_n2 cap_cmim w=1.8u l=1.8u
XCP2 pre2 gate_p2 cap_cmim w=1.8u l=1.8u
XRN2 bias_n VSS gate_n2 VDDA sg13_lv_pmos w=0.15u l=1u
XRM2 bias_n VDDA gate_n2 VSS sg13_lv_nmos w=0.15u l=2u
XRP2 VPB VDDA gate_p2 VSS sg13_lv_nmos w=0.15u l=3u

* push-pull comparators
XN1 cmp1 gate_n1 VSS VSS sg13_lv_nmos w=0.22u l=0.26u
XP1 cmp1 gate_p1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.26u  $ near balance with xn1 at ss
XN2 cmp2 gate_n2 VSS VSS sg13_lv_nmos w=0.22u l=0.26u
XP2 cmp2 gate_p2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.26u

* outputs
* both sides drive p in parallel, so an n to p imbalance of the comparators moves the two
* sides' edges in opposite directions and the duty errors cancel
XA1P cmp1_b cmp1 VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
XA1N cmp1_b cmp1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XO1P P cmp1_b VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XO1N P cmp1_b VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XA2P cmp2_b cmp2 VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
XA2N cmp2_b cmp2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XB2P cmp2_bb cmp2_b VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
XB2N cmp2_bb cmp2_b VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XO2P P cmp2_bb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XO2N P cmp2_bb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
.ends vcdl_converter_ac

* differential to cmos, dc-coupled, true ckv at p: a pair on a low common source into a pmos
* mirror, whose output is held about the trip point of the output stage by one unit of it
.subckt vcdl_converter INP INN P IB VDDA VSS
XM1 n INP tail VSS sg13_lv_nmos w=0.4u l=0.5u  $ 0.2 um2 as a stage input, long so the common source sits near 0.2 v at slow
XM2 m INN tail VSS sg13_lv_nmos w=0.5u l=0.5u  $ wider on purpose, so p rests low when the idle line's differential has decayed
XT tail IB VSS VSS sg13_lv_nmos w=2u l=0.5u m=4  $ four times iconv
XPD m m VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XPM n m VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* trip reference and output stage, built from one unit so that both trip at the same point
XR n n VDDA VSS vcdl_converter_unit
XO1 n P VDDA VSS vcdl_converter_unit
XO2 n P VDDA VSS vcdl_converter_unit
XO3 n P VDDA VSS vcdl_converter_unit
.ends vcdl_converter

.subckt vcdl_converter_unit A Y VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends vcdl_converter_unit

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

* copy of a slice's input stage with its offset bank at code 8 and its buffer, for the slice
* that p8 does not drive; fine_slice in the fine line holds the real one
.subckt vcdl_input_dummy A VN VDDA VSS
XIP o A VDDA VDDA sg13_lv_pmos w=1.4u l=0.13u
XIN o A no VSS sg13_lv_nmos w=1.2u l=0.13u
XIS no VN VSS VSS sg13_lv_nmos w=4.2u l=0.5u ng=2
XCON con o con VSS sg13_lv_nmos w=0.15u l=0.22u m=8
XSON con VDDA VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=8
XCOFF coff o coff VSS sg13_lv_nmos w=0.15u l=0.22u m=7
XSOFF coff VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=7
XBP b o VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XBN b o VSS VSS sg13_lv_nmos w=1.2u l=0.13u
Cw_b b VSS 1f
XEP VDDA b VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u m=4
XEN VSS b VSS VSS sg13_lv_nmos w=1.2u l=0.13u m=4
.ends vcdl_input_dummy

* copy of the pfd's input buffer
.subckt vcdl_pfd_dummy A Y VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends vcdl_pfd_dummy
