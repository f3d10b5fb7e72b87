.subckt strongarm PLUS MINUS CLOCK Q VDDD VSS

* clocked input pair
XTAIL tail CLOCK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; the pair sets the current, and a small tail loads the clock with little data-dependent charge
XINP xplus PLUS tail VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1 ; 0.3 um2 for 10 mV offset sigma
XINM xminus MINUS tail VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1 ; same as xinp, both inputs load alike

* regenerative latch
XLNP oplus ominus xplus VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; regeneration gain over the pull-up
XLNM ominus oplus xminus VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; as xlnp
XLPP oplus ominus VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; holds the losing side high
XLPM ominus oplus VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; as xlpp

* precharge
XPOP oplus CLOCK VDDD VDDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; restores outputs well inside half a period
XPOM ominus CLOCK VDDD VDDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; as xpop
XPXP xplus CLOCK VDDD VDDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; clears the pair drains between bits
XPXM xminus CLOCK VDDD VDDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; as xpxp

* nand set-reset latch
XQP1 Q oplus VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; small load on the latch outputs
XQP2 Q QN VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; drives a 3 fF cell input
XQN1 Q oplus qstack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stack of two, as wide as the pull-up
XQN2 qstack QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; as xqn1
XBP1 QN ominus VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; mirror of xqp1 so both outputs load alike
XBP2 QN Q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; as xqp2
XBN1 QN ominus bstack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; as xqn1
XBN2 bstack Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; as xqn2
.ends strongarm

.subckt sampler T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 FREF
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ VDDA VDDD VSS

* local inverted taps
XTI0 tb0 T0 VDDA VSS sampler_tap_inv
XTI1 tb1 T1 VDDA VSS sampler_tap_inv
XTI2 tb2 T2 VDDA VSS sampler_tap_inv
XTI3 tb3 T3 VDDA VSS sampler_tap_inv
XTI4 tb4 T4 VDDA VSS sampler_tap_inv
XTI5 tb5 T5 VDDA VSS sampler_tap_inv
XTI6 tb6 T6 VDDA VSS sampler_tap_inv
XTI7 tb7 T7 VDDA VSS sampler_tap_inv
XTI8 tb8 T8 VDDA VSS sampler_tap_inv
XTI9 tb9 T9 VDDA VSS sampler_tap_inv
XTI10 tb10 T10 VDDA VSS sampler_tap_inv
XTI11 tb11 T11 VDDA VSS sampler_tap_inv
XTI12 tb12 T12 VDDA VSS sampler_tap_inv
XTI13 tb13 T13 VDDA VSS sampler_tap_inv
XTI14 tb14 T14 VDDA VSS sampler_tap_inv
XTI15 tb15 T15 VDDA VSS sampler_tap_inv
XTI16 tb16 T16 VDDA VSS sampler_tap_inv
XTI17 tb17 T17 VDDA VSS sampler_tap_inv
XTI18 tb18 T18 VDDA VSS sampler_tap_inv
XTI19 tb19 T19 VDDA VSS sampler_tap_inv
XTI20 tb20 T20 VDDA VSS sampler_tap_inv
XTI21 tb21 T21 VDDA VSS sampler_tap_inv
XTI22 tb22 T22 VDDA VSS sampler_tap_inv
XTI23 tb23 T23 VDDA VSS sampler_tap_inv
XTI24 tb24 T24 VDDA VSS sampler_tap_inv
XTI25 tb25 T25 VDDA VSS sampler_tap_inv
XTI26 tb26 T26 VDDA VSS sampler_tap_inv
XTI27 tb27 T27 VDDA VSS sampler_tap_inv
XTI28 tb28 T28 VDDA VSS sampler_tap_inv
XTI29 tb29 T29 VDDA VSS sampler_tap_inv
XTI30 tb30 T30 VDDA VSS sampler_tap_inv
XTI31 tb31 T31 VDDA VSS sampler_tap_inv

* clock tree, four inversions so clock pins follow fref
XRN1 root FREF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; about 5 fF on the fref pin
XRP1 root FREF VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ; 1.5 times the nmos for equal edges
Cwroot root VSS 2f ; 10 um between the first two stages
XRN2 trunk root VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 ; fanout about 5
XRP2 trunk root VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=3 m=1 ; as xrn2
Cwtrunk trunk VSS 15f ; 80 um across the array to the two half drivers
XHN0 half0 trunk VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3 m=1 ; drives four leaf drivers
XHP0 half0 trunk VDDD VDDD sg13_lv_pmos w=22.5u l=0.13u ng=5 m=1 ; as xhn0
XHN1 half1 trunk VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3 m=1 ; as xhn0
XHP1 half1 trunk VDDD VDDD sg13_lv_pmos w=22.5u l=0.13u ng=5 m=1 ; as xhn0
Cwhalf0 half0 VSS 12f ; 60 um spanning four leaf drivers
Cwhalf1 half1 VSS 12f ; as cwhalf0
XLN0 clock0 half0 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; oversized so the data-dependent tail charge moves the edge by well under 1 ps
XLP0 clock0 half0 VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; the rising edge starts evaluation
XLN1 clock1 half0 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; as xln0
XLP1 clock1 half0 VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; as xlp0
XLN2 clock2 half0 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; as xln0
XLP2 clock2 half0 VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; as xlp0
XLN3 clock3 half0 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; as xln0
XLP3 clock3 half0 VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; as xlp0
XLN4 clock4 half1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; as xln0
XLP4 clock4 half1 VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; as xlp0
XLN5 clock5 half1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; as xln0
XLP5 clock5 half1 VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; as xlp0
XLN6 clock6 half1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; as xln0
XLP6 clock6 half1 VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; as xlp0
XLN7 clock7 half1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; as xln0
XLP7 clock7 half1 VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; as xlp0
Cwclock0 clock0 VSS 4f ; 25 um along four flip-flops
Cwclock1 clock1 VSS 4f ; as cwclock0
Cwclock2 clock2 VSS 4f ; as cwclock0
Cwclock3 clock3 VSS 4f ; as cwclock0
Cwclock4 clock4 VSS 4f ; as cwclock0
Cwclock5 clock5 VSS 4f ; as cwclock0
Cwclock6 clock6 VSS 4f ; as cwclock0
Cwclock7 clock7 VSS 4f ; as cwclock0

* flip-flops, each tap against its own inverted copy
XF0 T0 tb0 clock0 Q0 VDDD VSS strongarm
XF1 T1 tb1 clock0 Q1 VDDD VSS strongarm
XF2 T2 tb2 clock0 Q2 VDDD VSS strongarm
XF3 T3 tb3 clock0 Q3 VDDD VSS strongarm
XF4 T4 tb4 clock1 Q4 VDDD VSS strongarm
XF5 T5 tb5 clock1 Q5 VDDD VSS strongarm
XF6 T6 tb6 clock1 Q6 VDDD VSS strongarm
XF7 T7 tb7 clock1 Q7 VDDD VSS strongarm
XF8 T8 tb8 clock2 Q8 VDDD VSS strongarm
XF9 T9 tb9 clock2 Q9 VDDD VSS strongarm
XF10 T10 tb10 clock2 Q10 VDDD VSS strongarm
XF11 T11 tb11 clock2 Q11 VDDD VSS strongarm
XF12 T12 tb12 clock3 Q12 VDDD VSS strongarm
XF13 T13 tb13 clock3 Q13 VDDD VSS strongarm
XF14 T14 tb14 clock3 Q14 VDDD VSS strongarm
XF15 T15 tb15 clock3 Q15 VDDD VSS strongarm
XF16 T16 tb16 clock4 Q16 VDDD VSS strongarm
XF17 T17 tb17 clock4 Q17 VDDD VSS strongarm
XF18 T18 tb18 clock4 Q18 VDDD VSS strongarm
XF19 T19 tb19 clock4 Q19 VDDD VSS strongarm
XF20 T20 tb20 clock5 Q20 VDDD VSS strongarm
XF21 T21 tb21 clock5 Q21 VDDD VSS strongarm
XF22 T22 tb22 clock5 Q22 VDDD VSS strongarm
XF23 T23 tb23 clock5 Q23 VDDD VSS strongarm
XF24 T24 tb24 clock6 Q24 VDDD VSS strongarm
XF25 T25 tb25 clock6 Q25 VDDD VSS strongarm
XF26 T26 tb26 clock6 Q26 VDDD VSS strongarm
XF27 T27 tb27 clock6 Q27 VDDD VSS strongarm
XF28 T28 tb28 clock7 Q28 VDDD VSS strongarm
XF29 T29 tb29 clock7 Q29 VDDD VSS strongarm
XF30 T30 tb30 clock7 Q30 VDDD VSS strongarm
XF31 T31 tb31 clock7 Q31 VDDD VSS strongarm
.ends sampler

* full-swing inverted tap, both edges equally fast
.subckt sampler_tap_inv Y A VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; 2:1 for equal rise and fall
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; small, about 1 fF on the tap
.ends sampler_tap_inv
