* fine line: eight slices of four current-starved taps

.subckt fine_line P0 P1 P2 P3 P4 P5 P6 P7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 OFFSET6 OFFSET7 OFFSET8 OFFSET9 OFFSET10 OFFSET11 OFFSET12 OFFSET13 OFFSET14 OFFSET15 OFFSET16 OFFSET17 OFFSET18 OFFSET19 OFFSET20 OFFSET21 OFFSET22 OFFSET23 OFFSET24 OFFSET25 OFFSET26 OFFSET27 OFFSET28 OFFSET29 OFFSET30 OFFSET31 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VN VDDA VSS
X0 P0 TRIM0 TRIM1 TRIM2 TRIM3 OFFSET0 OFFSET1 OFFSET2 OFFSET3 T0 T1 T2 T3 VN VDDA VSS fine_slice
X1 P1 TRIM4 TRIM5 TRIM6 TRIM7 OFFSET4 OFFSET5 OFFSET6 OFFSET7 T4 T5 T6 T7 VN VDDA VSS fine_slice
X2 P2 TRIM8 TRIM9 TRIM10 TRIM11 OFFSET8 OFFSET9 OFFSET10 OFFSET11 T8 T9 T10 T11 VN VDDA VSS fine_slice
X3 P3 TRIM12 TRIM13 TRIM14 TRIM15 OFFSET12 OFFSET13 OFFSET14 OFFSET15 T12 T13 T14 T15 VN VDDA VSS fine_slice
X4 P4 TRIM16 TRIM17 TRIM18 TRIM19 OFFSET16 OFFSET17 OFFSET18 OFFSET19 T16 T17 T18 T19 VN VDDA VSS fine_slice
X5 P5 TRIM20 TRIM21 TRIM22 TRIM23 OFFSET20 OFFSET21 OFFSET22 OFFSET23 T20 T21 T22 T23 VN VDDA VSS fine_slice
X6 P6 TRIM24 TRIM25 TRIM26 TRIM27 OFFSET24 OFFSET25 OFFSET26 OFFSET27 T24 T25 T26 T27 VN VDDA VSS fine_slice
X7 P7 TRIM28 TRIM29 TRIM30 TRIM31 OFFSET28 OFFSET29 OFFSET30 OFFSET31 T28 T29 T30 T31 VN VDDA VSS fine_slice
.ends fine_line

* Every timed edge in a slice is a falling node pulled down by an nmos on VN, and each tap is an
* inverter on its node, so the taps rise with P. Pmos starving on VP is not used: its 0.35 V of
* overdrive leaves a series switch no headroom at ss, 1.08 V, -40 C.
.subckt fine_slice A TR0 TR1 TR2 TR3 OF0 OF1 OF2 OF3 T0 T1 T2 T3 VN VDDA VSS

* input buffer, small first inverter so that every converter output sees the same light load
XAP a1 A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u  $ the converter driver's load, as planned for the line
XAN a1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAP2 a2 a1 VDDA VDDA sg13_lv_pmos w=1.6u l=0.13u  $ taper of about 2.7 towards the input stage
XAN2 a2 a1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* input stage with the offset bank
XIP o a2 VDDA VDDA sg13_lv_pmos w=1.4u l=0.13u  $ resets o within half a period at ss, 1.08 v
XIN o a2 no VSS sg13_lv_nmos w=1.2u l=0.13u  $ keeps the starving device in saturation down to 0.4 v
XIS no VN VSS VSS sg13_lv_nmos w=4.2u l=0.5u ng=2  $ 2.1 times the vn diode, sets the offset step with the bank's cells
XKO o OF0 OF1 OF2 OF3 VSS fine_offset_bank

* buffer to the element switches
XBP b o VDDA VDDA sg13_lv_pmos w=1.6u l=0.13u  $ four elements of 1.8 um gate each and the wire
XBN b o VSS VSS sg13_lv_nmos w=0.8u l=0.13u
Cw_b b VSS 1f  $ wire to four elements, estimate

* elements
XE0 b n0 VN VDDA VSS fine_element
XE1 b n1 VN VDDA VSS fine_element
XE2 b n2 VN VDDA VSS fine_element
XE3 b n3 VN VDDA VSS fine_element

* unit loads
XU1 n1 VDDA VSS fine_unit
XU2 n2 VDDA VSS fine_unit
XU3 n2 VDDA VSS fine_unit

* Nodes 0 to 2 carry a small nmos load that node 3 lacks. With every cell off, the trim bank alone
* already loads node 3 like about two units, so the span is centred by loading the other nodes.
XF0 VSS n0 VSS VSS sg13_lv_nmos w=0.15u l=0.18u  $ set by simulation for a 39 ps span at code 8
XF1 VSS n1 VSS VSS sg13_lv_nmos w=0.15u l=0.18u
XF2 VSS n2 VSS VSS sg13_lv_nmos w=0.15u l=0.18u
XK n3 TR0 TR1 TR2 TR3 VSS fine_bank

* taps
XT0 T0 n0 VDDA VSS fine_tap
XT1 T1 n1 VDDA VSS fine_tap
XT2 T2 n2 VDDA VSS fine_tap
XT3 T3 n3 VDDA VSS fine_tap

* tap wires to the sampler, estimate
Cw_t0 T0 VSS 1f
Cw_t1 T1 VSS 1f
Cw_t2 T2 VSS 1f
Cw_t3 T3 VSS 1f
.ends fine_slice

.subckt fine_element A Y VN VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u  $ plain reset, light on b
XMN Y A ns VSS sg13_lv_nmos w=1u l=0.13u  $ keeps the starving device in saturation down to 0.4 v
XMS ns VN VSS VSS sg13_lv_nmos w=3.5u l=0.5u ng=2  $ 1.75 times the vn diode, the least current whose trim cells still fit under three units
.ends fine_element

* drives the sampler input
.subckt fine_tap Y A VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u  $ sampler input and wire, about 4.5 ff
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends fine_tap

* unit load, equal gate charge on both devices
.subckt fine_unit Y VDDA VSS
XMN VSS Y VSS VSS sg13_lv_nmos w=0.3u l=0.215u  $ 13 ps at 1.75 times the control current
XMP VDDA Y VDDA VDDA sg13_lv_pmos w=0.3u l=0.215u
.ends fine_unit

* binary bank, bit b is 2^b step cells
.subckt fine_bank Y E0 E1 E2 E3 VSS
X0 Y E0 VSS fine_step n=1
X1 Y E1 VSS fine_step n=2
X2 Y E2 VSS fine_step n=4
X3 Y E3 VSS fine_step n=8
.ends fine_bank

* Step cell: an nmos gate capacitor whose channel is switched to VSS. Every timed node falls from
* VDDA, and the gate stays inverted down to the tap's threshold, so no pmos half is needed.
.subckt fine_step Y E VSS n=1
XC c Y c VSS sg13_lv_nmos w=0.15u l=0.21u m={n}  $ 1.75 ps a step at the elements' current
XS c E VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={n}  $ a few ps with the cell, well under the 60 ps node edge
.ends fine_step

* offset bank, the same cells with a longer gate for the input stage's larger current
.subckt fine_offset_bank Y E0 E1 E2 E3 VSS
X0 Y E0 VSS fine_offset_step n=1
X1 Y E1 VSS fine_offset_step n=2
X2 Y E2 VSS fine_offset_step n=4
X3 Y E3 VSS fine_offset_step n=8
.ends fine_offset_bank

.subckt fine_offset_step Y E VSS n=1
XC c Y c VSS sg13_lv_nmos w=0.15u l=0.25u m={n}  $ 1.8 ps a step on o, so seven steps above code 8 reach 12 ps
XS c E VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={n}
.ends fine_offset_step
