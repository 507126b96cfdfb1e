* ==============================================================================
* cml_latch_r.cdl    CML latch, rppd loads, unit tail
* ==============================================================================

.SUBCKT cml_latch_r D D_N CK CK_N Q Q_N VBN VBP VDD VSS
*.PININFO D:I D_N:I CK:I CK_N:I Q:O Q_N:O VBN:I VBP:I VDD:B VSS:B

* track pair
XM1 Q_N D TRACK VSS sg13_lv_nmos w=9u l=0.13u ng=6
XM2 Q D_N TRACK VSS sg13_lv_nmos w=9u l=0.13u ng=6

* regeneration pair
XM3 Q_N Q HOLD VSS sg13_lv_nmos w=12u l=0.13u ng=8
XM4 Q Q_N HOLD VSS sg13_lv_nmos w=12u l=0.13u ng=8

* clock pair
XM5 TRACK CK TAIL VSS sg13_lv_nmos w=28u l=0.13u ng=20
XM6 HOLD CK_N TAIL VSS sg13_lv_nmos w=28u l=0.13u ng=20

* unit tail
XM7 TAIL VBN VSS VSS sg13_lv_nmos w=51u l=0.3u ng=34

* loads
XR1 Q_N VDD VDD rppd w=0.5u l=3.1u b=0
XR2 Q VDD VDD rppd w=0.5u l=3.1u b=0
.ENDS cml_latch_r
