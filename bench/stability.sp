guatap loop gain of the pump servo, the idle buffer and the replica bias amplifier

.include ../spice/bias.spice
.include ../spice/cp.spice
.include ../spice/cp_amp.spice
.include ../spice/vcdl.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VHIGH high 0 {vdd}
VMID mid 0 {vdd/2}

* pump idle, vctrl held at mid window
.subckt pump servo_in buffer_in replica idle vdda vddd high mid
RUP up 0 1k
RDN dn 0 1k
RUPB upb high 1k
RDNB dnb high 1k
REN en vddd 1k
XBIAS en ready ipump iservo ibuffer ireplica iconv vdda 0 bias
XCP up upb dn dnb ready vctrl ipump vbp replica idle vdda 0 cp
XSERVO servo_in vctrl vbp iservo vdda 0 cp_amp
XBUFFER vctrl buffer_in idle ibuffer vdda 0 cp_amp
XVTOI 0 vctrl 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
RHOLD vctrl mid 10meg
.ends pump

* servo loop opened at the amplifier input
XA servo_a idle_a replica_a idle_a vdda vddd high mid pump
LSERVO replica_a servo_a 1g
CSERVO servo_a inject_a 1
VINJA inject_a 0 dc 0 ac 1

* buffer loop opened at its inverting input
XB replica_b buffer_b replica_b idle_b vdda vddd high mid pump
LBUFFER idle_b buffer_b 1g
CBUFFER buffer_b inject_b 1
VINJB inject_b 0 dc 0 ac 1

* replica bias loop opened at the amplifier's replica input, line held still at mid window
XBR vdda ready_r ipump_r iservo_r ibuffer_r ireplica_r iconv_r vdda 0 bias
XLINE 0 0 mid vdda ckb_r r0 r1 r2 r3 r4 r5 r6 r7 r8 vn_r vbp_r replica_r vref_r iconv_r vdda 0 vcdl
XREPLICA replica_in vref_r vbp_r ireplica_r vdda 0 vcdl_replica_amp
LREPLICA replica_r replica_in 1g
CREPLICA replica_in inject_r 1
VINJR inject_r 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 100 10g

let servo = -v(replica_a)/v(servo_a)
let servo_db = db(servo)
let servo_deg = 180/pi*cph(servo)
meas ac servo_ugf when servo_db=0 fall=1
meas ac servo_phase find servo_deg at=servo_ugf
meas ac servo_f180 when servo_deg=-180 fall=1
meas ac servo_gain_f180 find servo_db at=servo_f180

let buffer = -v(idle_b)/v(buffer_b)
let buffer_db = db(buffer)
let buffer_deg = 180/pi*cph(buffer)
meas ac buffer_ugf when buffer_db=0 fall=1
meas ac buffer_phase find buffer_deg at=buffer_ugf
meas ac buffer_f180 when buffer_deg=-180 fall=1
meas ac buffer_gain_f180 find buffer_db at=buffer_f180

let replica = -v(replica_r)/v(replica_in)
let replica_db = db(replica)
let replica_deg = 180/pi*cph(replica)
meas ac replica_ugf when replica_db=0 fall=1
meas ac replica_phase find replica_deg at=replica_ugf

* the figure is the worst of the three loops
let servo_pm = 180+servo_phase
let buffer_pm = 180+buffer_phase
let replica_pm = 180+replica_phase
let worst_pm = min(min(servo_pm, buffer_pm), replica_pm)
let servo_dc_db = servo_db[0]
let servo_gm = -servo_gain_f180
let buffer_gm = -buffer_gain_f180
echo "servo_phase_margin_deg = $&servo_pm"
echo "buffer_phase_margin_deg = $&buffer_pm"
echo "replica_phase_margin_deg = $&replica_pm"
echo "replica_unity_gain_hz = $&replica_ugf"
echo "phase_margin_deg = $&worst_pm"
echo "unity_gain_hz = $&servo_ugf"
echo "buffer_unity_gain_hz = $&buffer_ugf"
echo "servo_dc_gain_db = $&servo_dc_db"
echo "servo_gain_margin_db = $&servo_gm"
echo "buffer_gain_margin_db = $&buffer_gm"
.endc

.end
