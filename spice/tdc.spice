* guatap top: bias, dll and fine line in tdc_core, with the sampler in tdc

* tdc_core brings out the line's and the fine line's supplies apart from the loop's, so a
* bench can read each share; tdc joins them

.subckt tdc CKV FREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 OFFSET6 OFFSET7 OFFSET8 OFFSET9 OFFSET10 OFFSET11 OFFSET12 OFFSET13 OFFSET14 OFFSET15 OFFSET16 OFFSET17 OFFSET18 OFFSET19 OFFSET20 OFFSET21 OFFSET22 OFFSET23 OFFSET24 OFFSET25 OFFSET26 OFFSET27 OFFSET28 OFFSET29 OFFSET30 OFFSET31 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 VCTRL VDDA VDDD VSS
XCORE CKV EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 OFFSET6 OFFSET7 OFFSET8 OFFSET9 OFFSET10 OFFSET11 OFFSET12 OFFSET13 OFFSET14 OFFSET15 OFFSET16 OFFSET17 OFFSET18 OFFSET19 OFFSET20 OFFSET21 OFFSET22 OFFSET23 OFFSET24 OFFSET25 OFFSET26 OFFSET27 OFFSET28 OFFSET29 OFFSET30 OFFSET31 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VCTRL VDDA VDDA VDDA VSS tdc_core
XSAMPLER T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 FREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 VDDA VDDD VSS sampler
.ends tdc

.subckt tdc_core CKV EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 OFFSET6 OFFSET7 OFFSET8 OFFSET9 OFFSET10 OFFSET11 OFFSET12 OFFSET13 OFFSET14 OFFSET15 OFFSET16 OFFSET17 OFFSET18 OFFSET19 OFFSET20 OFFSET21 OFFSET22 OFFSET23 OFFSET24 OFFSET25 OFFSET26 OFFSET27 OFFSET28 OFFSET29 OFFSET30 OFFSET31 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VCTRL VDDA VDDA_LINE VDDA_FINE VSS

* bias and start
XBIAS EN READY ipump iservo ibuffer ireplica iconv VDDA VSS bias
XPFD P0 P1 P8 CKB READY RUNB UP UPB DN DNB VDDA VSS pfd

* loop
XCP UP UPB DN DNB READY VCTRL ipump vbp replica idle VDDA VSS cp
XSERVO replica VCTRL vbp iservo VDDA VSS cp_amp
XBUFFER VCTRL idle idle ibuffer VDDA VSS cp_amp

* delay lines
XVCDL CKV RUNB VCTRL READY CKB P0 P1 P2 P3 P4 P5 P6 P7 P8 VN vbp_line replica_line vref_line iconv VDDA_LINE VSS vcdl
XREPLICA replica_line vref_line vbp_line ireplica VDDA_LINE VSS vcdl_replica_amp
XFINE P0 P1 P2 P3 P4 P5 P6 P7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 OFFSET6 OFFSET7 OFFSET8 OFFSET9 OFFSET10 OFFSET11 OFFSET12 OFFSET13 OFFSET14 OFFSET15 OFFSET16 OFFSET17 OFFSET18 OFFSET19 OFFSET20 OFFSET21 OFFSET22 OFFSET23 OFFSET24 OFFSET25 OFFSET26 OFFSET27 OFFSET28 OFFSET29 OFFSET30 OFFSET31 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VN VDDA_FINE VSS fine_line
.ends tdc_core
