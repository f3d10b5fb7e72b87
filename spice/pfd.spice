* tri-state pfd with the edge-counted start and the working-range guard, comparing every second cycle

.subckt pfd P0 P1 P8 CKB READY RUNB UP UPB DN DNB VDDA VSS

* ready latched while ckv is low, so the gate opens on a whole pulse
XL READY CKB ready_l VDDA VSS pfd_latch
XRN1 RUNB ready_l READY VDDA VSS pfd_nand2
XRN2 run RUNB VDDA VSS pfd_inv

* the line settles for 16 ckv cycles after the gate opens: the first edges through an idle
* line come out early or merge, so edges are counted only once the line runs evenly. the
* counter then stops, because its toggling load on ckb made every second line delay 12 ps longer
XW1 CKB c1 count c1 VDDA VSS pfd_flop
XW2 c1 c2 count c2 VDDA VSS pfd_flop
XW3 c2 c3 count c3 VDDA VSS pfd_flop
XW4 c3 c4 count c4 VDDA VSS pfd_flop
XRUNB run_b run VDDA VSS pfd_inv
XCNT count run_b settled VDDA VSS pfd_nor2
XSET c4 run run_b settled_b VDDA VSS pfd_set
XSETI settled settled_b VDDA VSS pfd_inv
XSETB settled_bb settled VDDA VSS pfd_inv

* identical input buffers on p0, p1 and p8
XBR1 r1 P0 VDDA VSS pfd_inv_in
XBR2 clk_ref r1 VDDA VSS pfd_inv_clk
XBF1 f1 P8 VDDA VSS pfd_inv_in
XBF2 clk_fb f1 VDDA VSS pfd_inv_clk
XBG1 g1 P1 VDDA VSS pfd_inv_in
XBG2 clk_1 g1 VDDA VSS pfd_inv_clk

* the flip-flops and counters take the clocks two gates after the arming cell does, so arm is up
* before p8 of the arming edge reaches them even on the shortest line (0.56 periods at ss, -40 c,
* where arm trails clk_ref by about 140 ps), and still after p8 of the edge before it near lock
XBR3 r3 clk_ref VDDA VSS pfd_inv_lag
XBR4 clk_ref_d r3 VDDA VSS pfd_inv_clk
XBF3 f3 clk_fb VDDA VSS pfd_inv_lag
XBF4 clk_fb_d f3 VDDA VSS pfd_inv_clk
XBG3 g3 clk_1 VDDA VSS pfd_inv_lag
XBG4 clk_1_d g3 VDDA VSS pfd_inv_clk
XCR3 VSS r3 VSS VSS sg13_lv_nmos w=2u l=0.13u  $ with the small first inverter, about 100 ps in all at typical
XCF3 VSS f3 VSS VSS sg13_lv_nmos w=2u l=0.13u
XCG3 VSS g3 VSS VSS sg13_lv_nmos w=2u l=0.13u

* clock loads: clk_fb carries a copy of the arming cell's clock gates on clk_ref, and clk_1 as clk_fb.
* keep clk_ref and clk_fb equal. at slow node a is still charging when the clock rises, so a clock
* offset grows there: 0.75 um more nmos on clk_fb moved the static error by 12 ps at slow and by
* 2.7 ps at typical
XDFP VDDA clk_fb VDDA VDDA sg13_lv_pmos w=1u l=0.13u  $ xmp1 of the arming cell
XDFN VSS clk_fb VSS VSS sg13_lv_nmos w=3u l=0.13u  $ xmn3 of the arming cell
XDGP VDDA clk_1 VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u
XDGN VSS clk_1 VSS VSS sg13_lv_nmos w=5u l=0.13u

* edge counter: the first p0 edge after settling arms both sides, so the feedback side takes
* the p8 edge of that same ckv edge (d after it) and the reference side the next p0 edge
XARM clk_ref settled settled_bb arm_b VDDA VSS pfd_set
XARMI arm arm_b VDDA VSS pfd_inv_out

* the reference side and the p1 and p8 counters take arm through two gates, so the arming p0 edge,
* and near lock the p8 edge before it, reach them first and are skipped. arm_r must still beat p8
* of the arming edge on the shortest line, 0.19 periods at ff, -40 c: with a lag inverter and a
* 2 um load there it tied with that edge and the start paired the wrong edges
XAR1 arm_rb arm VDDA VSS pfd_inv
XAR2 arm_r arm_rb VDDA VSS pfd_inv_out

* every second edge on each side: the pfd needs longer than the shortest line delay to
* re-arm, so a flip-flop may load only in the low phase after an edge that it skipped
XTR clk_ref_d go_ref arm_r go_ref VDDA VSS pfd_flop
XTF clk_fb_d go_fb arm_r go_fb VDDA VSS pfd_flop
XGR skip_ref go_ref VDDA VSS pfd_inv
XGF skip_fb go_fb VDDA VSS pfd_inv
XDRP VDDA go_ref VDDA VDDA sg13_lv_pmos w=1u l=0.13u  $ as the guard's sampler on go_fb
XDRN VSS go_ref VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* working-range guard: go_1 counts p1 edges from edge n+1 and go_fb p8 edges from edge n, so
* go_fb has flipped as often as go_1 exactly while p8 of each edge comes before p1 of the next.
* arm_r reaches the p1 counter two gates late, after the p1 edge of the arming ckv edge.
* the sampler reads go_fb three gates after go_1 falls, which puts the threshold at 1.15 to 1.2
* periods (8/7 is 1.14), and blocks the feedback flip-flop's loading, so up stays on
XA1 arm_d arm_r VDDA VSS pfd_inv
XA2 arm_1 arm_d VDDA VSS pfd_inv
XTG clk_1_d go_1 arm_1 go_1 VDDA VSS pfd_flop
XGD1 go_1d go_1 VDDA VSS pfd_inv
XGD2 go_1dd go_1d VDDA VSS pfd_inv
XGD3 sample go_1dd VDDA VSS pfd_inv
XGS sample go_fb arm in_range VDDA VSS pfd_flop

* flip-flops, and a reset taken straight from the outputs. arm gates both flip-flops' firing
* stacks; the reference side also loads only after arm, so it skips the arming edge. the
* feedback side loads only after arm too: near lock, p8 of the edge before the arming one is
* still high when arm rises, and a flip-flop loaded before that would fire on it. both load
* enables come from equal gates, because arm_b is held only by the set cell's keeper and dips
* below ground on every clk_ref edge, which loads node a faster
XENR enable_ref arm_r VDDA VDDA VSS pfd_nand2
XFR clk_ref_d arm_r enable_ref skip_ref rst_b qu VDDA VSS pfd_dff_skip
XFF clk_fb_d arm ff_enb skip_fb rst_b qd VDDA VSS pfd_dff_skip
XFE ff_enb arm in_range VDDA VSS pfd_nand2
XRA rst_b up_i dn_i VDDA VSS pfd_nand2

* outputs to the charge pump, one inverter more on the dn side. each vctrl-side switch (upb, dn)
* turns on first and off first, so the charge a common node gathers while both of its switches
* are off goes to the idle branch, never to vctrl
XUI up_i qu VDDA VSS pfd_inv_first
XDI dn_i qd VDDA VSS pfd_inv_first
XOUB UPB up_i VDDA VSS pfd_inv_out
XOU UP UPB VDDA VSS pfd_inv_lag
XDM dn_m dn_i VDDA VSS pfd_inv_out
XOD DN dn_m VDDA VSS pfd_inv_out
XODB DNB DN VDDA VSS pfd_inv_lag
Cw_up UP VSS 1f  $ wire to the pump, estimate
Cw_upb UPB VSS 1f
Cw_dn DN VSS 1f
Cw_dnb DNB VSS 1f
.ends pfd

* d tied high: qb falls on a rising clk and disarms itself, rstb pulls it back, en low holds it
* and blocks firing; node a loads while clk is low only with enb and skip low
.subckt pfd_dff_skip CLK EN ENB SKIP RSTB QB VDDA VSS
XMP0 n0 ENB VDDA VDDA sg13_lv_pmos w=5u l=0.13u  $ a must be full before the edge at ss, or the two sides fire apart
XMPS n1 SKIP n0 VDDA sg13_lv_pmos w=5u l=0.13u
XMP1 a CLK n1 VDDA sg13_lv_pmos w=5u l=0.13u
XMN0 a ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNS a SKIP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN1 a x VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ weak, so a falls only after qb has fired
XMN2 QB a m VSS sg13_lv_nmos w=2u l=0.13u
XMN3 m CLK m2 VSS sg13_lv_nmos w=2u l=0.13u
XMNE m2 EN VSS VSS sg13_lv_nmos w=2u l=0.13u  $ firing stack of three, equal on both sides
XMP3 QB RSTB VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMP4 QB EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMK1 x QB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMK2 x QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMK3 QB x VDDA VDDA sg13_lv_pmos w=0.15u l=0.6u  $ weak keeper both ways, qb may wait many cycles
XMK4 QB x VSS VSS sg13_lv_nmos w=0.15u l=0.6u
.ends pfd_dff_skip

* set once: qb falls on the first rising clk after en and stays low until en falls
.subckt pfd_set CLK EN ENB QB VDDA VSS
XMP0 n0 ENB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMP1 a CLK n0 VDDA sg13_lv_pmos w=1u l=0.13u
XMN0 a ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN3 QB CLK m VSS sg13_lv_nmos w=3u l=0.13u  $ clk on top, so the falling qb does not couple node a down
XMN2 m a VSS VSS sg13_lv_nmos w=3u l=0.13u
XMP4 QB EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u  $ clears the set when en falls, over the keeper
XMK1 x QB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMK2 x QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMK3 QB x VDDA VDDA sg13_lv_pmos w=0.15u l=0.6u
XMK4 QB x VSS VSS sg13_lv_nmos w=0.15u l=0.6u
.ends pfd_set

* transparent while clk is high
.subckt pfd_latch D CLK Q VDDA VSS
XMI1 clk_b CLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMI2 clk_b CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMT1 D CLK m VSS sg13_lv_nmos w=0.3u l=0.13u
XMT2 D clk_b m VDDA sg13_lv_pmos w=0.3u l=0.13u
XMQ1 mb m VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMQ2 mb m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMF1 fb mb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMF2 fb mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMT3 fb clk_b m VSS sg13_lv_nmos w=0.15u l=0.13u
XMT4 fb CLK m VDDA sg13_lv_pmos w=0.15u l=0.13u
XMO1 Q mb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMO2 Q mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends pfd_latch

* true single-phase flip-flop: q = not d after a rising clk; while arm is low, x and q are held
* high, and arm may rise in either clock phase without a change. with d tied to q it toggles
.subckt pfd_flop CLK D ARM Q VDDA VSS
XP1 n1 D VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XP2 x CLK n1 VDDA sg13_lv_pmos w=1u l=0.13u
XN1 x D n4 VSS sg13_lv_nmos w=0.5u l=0.13u
XN1A n4 ARM VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPR1 x ARM VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XP3 y CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XN2 y x n2 VSS sg13_lv_nmos w=1u l=0.13u
XN3 n2 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XP4 Q y VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XN4 Q CLK n3 VSS sg13_lv_nmos w=1u l=0.13u
XN5 n3 y n5 VSS sg13_lv_nmos w=1u l=0.13u
XN5A n5 ARM VSS VSS sg13_lv_nmos w=1u l=0.13u
XPR2 Q ARM VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
.ends pfd_flop

.subckt pfd_nand2 Y A B VDDA VSS
XMP1 Y A VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XMP2 Y B VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XMN1 Y A m VSS sg13_lv_nmos w=1.5u l=0.13u
XMN2 m B VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends pfd_nand2

.subckt pfd_nor2 Y A B VDDA VSS
XMP1 m A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMP2 Y B m VDDA sg13_lv_pmos w=1u l=0.13u
XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends pfd_nor2

.subckt pfd_inv Y A VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.75u l=0.13u
.ends pfd_inv

* same size as the tap dummies and the slice buffers' first inverters, so every phase sees one equal load
.subckt pfd_inv_in Y A VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends pfd_inv_in

.subckt pfd_inv_clk Y A VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends pfd_inv_clk

* strong, so that the up and dn windows keep sharp edges into the reset gate and the next inverter
.subckt pfd_inv_first Y A VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=4u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends pfd_inv_first

.subckt pfd_inv_out Y A VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=3u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends pfd_inv_out

* idle-side switch drive, lags its vctrl-side signal by one small inverter
.subckt pfd_inv_lag Y A VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends pfd_inv_lag
