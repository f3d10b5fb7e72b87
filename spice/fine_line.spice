* fine line: eight slices of four current-starved taps

.subckt fine_line P0 P1 P2 P3 P4 P5 P6 P7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VN VP VDDA VSS
X0 P0 TRIM0 TRIM1 TRIM2 TRIM3 T0 T1 T2 T3 VN VP VDDA VSS fine_slice
X1 P1 TRIM4 TRIM5 TRIM6 TRIM7 T4 T5 T6 T7 VN VP VDDA VSS fine_slice
X2 P2 TRIM8 TRIM9 TRIM10 TRIM11 T8 T9 T10 T11 VN VP VDDA VSS fine_slice
X3 P3 TRIM12 TRIM13 TRIM14 TRIM15 T12 T13 T14 T15 VN VP VDDA VSS fine_slice
X4 P4 TRIM16 TRIM17 TRIM18 TRIM19 T16 T17 T18 T19 VN VP VDDA VSS fine_slice
X5 P5 TRIM20 TRIM21 TRIM22 TRIM23 T20 T21 T22 T23 VN VP VDDA VSS fine_slice
X6 P6 TRIM24 TRIM25 TRIM26 TRIM27 T24 T25 T26 T27 VN VP VDDA VSS fine_slice
X7 P7 TRIM28 TRIM29 TRIM30 TRIM31 T28 T29 T30 T31 VN VP VDDA VSS fine_slice
.ends fine_line

* three inverters, not two, so every tap keeps the sense of its phase
.subckt fine_slice A TR0 TR1 TR2 TR3 T0 T1 T2 T3 VN VP VDDA VSS
XB1P b1 A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u  $ small, keeps the phase load near 1.5 fF
XB1N b1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB2P b2 b1 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u  $ taper of about 2.5
XB2N b2 b1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XB3P b3 b2 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2  $ drives the four element switch pairs, about 15 fF
XB3N b3 b2 VSS VSS sg13_lv_nmos w=2u l=0.13u
Cw_b3 b3 VSS 1f  $ wire to four elements, estimate

* elements
XE0 b3 T0 VN VP VDDA VSS fine_element
XE1 b3 T1 VN VP VDDA VSS fine_element
XE2 b3 T2 VN VP VDDA VSS fine_element
XE3 b3 T3 VN VP VDDA VSS fine_element

* unit loads
XU1 T1 VDDA VSS fine_unit
XU2 T2 VDDA VSS fine_unit
XU3 T2 VDDA VSS fine_unit

* tap 3 fixed load is three units less 7.5 trim steps and less the bank with every step off
XF3N VSS T3 VSS VSS sg13_lv_nmos w=0.54u l=0.28u  $ 0.65 unit, set by simulation for a 39 ps span at code 7.5
XF3P VDDA T3 VDDA VDDA sg13_lv_pmos w=0.54u l=0.28u
XK T3 TR0 TR1 TR2 TR3 VDDA VSS fine_bank

* tap wires to the sampler, estimate
Cw_t0 T0 VSS 1f
Cw_t1 T1 VSS 1f
Cw_t2 T2 VSS 1f
Cw_t3 T3 VSS 1f
.ends fine_slice

.subckt fine_element A Y VN VP VDDA VSS
XMPS np VP VDDA VDDA sg13_lv_pmos w=12.8u l=0.5u ng=4  $ 3.2 times the vp diode, about 230 ua at the lock current
XMP Y A np VDDA sg13_lv_pmos w=2.4u l=0.13u  $ switch with margin over the starving current
XMN Y A nn VSS sg13_lv_nmos w=1.2u l=0.13u  $ switch with margin over the starving current
XMNS nn VN VSS VSS sg13_lv_nmos w=6.4u l=0.5u ng=2  $ 3.2 times the vn diode
.ends fine_element

* unit load, equal gate charge on both devices
.subckt fine_unit Y VDDA VSS
XMN VSS Y VSS VSS sg13_lv_nmos w=0.83u l=0.28u  $ 13 ps at four times the control current
XMP VDDA Y VDDA VDDA sg13_lv_pmos w=0.83u l=0.28u
.ends fine_unit

* binary bank, bit b is 2^b step cells
.subckt fine_bank Y E0 E1 E2 E3 VDDA VSS
XI0P F0 E0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XI0N F0 E0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI1P F1 E1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XI1N F1 E1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI2P F2 E2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XI2N F2 E2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI3P F3 E3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XI3N F3 E3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X0 Y E0 F0 VDDA VSS fine_step n=1
X1 Y E1 F1 VDDA VSS fine_step n=2
X2 Y E2 F2 VDDA VSS fine_step n=4
X3 Y E3 F3 VDDA VSS fine_step n=8
.ends fine_bank

* step cell: gate capacitors switched at their channel side to the rail that inverts them
.subckt fine_step Y E F VDDA VSS n=1
XCN cn Y cn VSS sg13_lv_nmos w=0.15u l=0.4u m={n}  $ narrow and long, so the gate outweighs the floating junction
XSN cn E VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={n}  $ minimum, its resistance times 1 fF is a few ps
XCP cp Y cp VDDA sg13_lv_pmos w=0.15u l=0.4u m={n}
XSP cp F VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u m={n}
.ends fine_step
