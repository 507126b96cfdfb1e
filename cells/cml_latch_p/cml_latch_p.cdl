* ==============================================================================
* cml_latch_p.cdl    CML latch, PMOS loads on VBP, unit tail
* ==============================================================================

.SUBCKT cml_latch_p D D_N CK CK_N Q Q_N VBN VBP VDD VSS
*.PININFO D:I D_N:I CK:I CK_N:I Q:O Q_N:O VBN:I VBP:I VDD:B VSS:B

* track pair
XM1 Q_N D TRACK VSS sg13_lv_nmos w=12u l=0.13u ng=8
XM2 Q D_N TRACK VSS sg13_lv_nmos w=12u l=0.13u ng=8

* regeneration pair
XM3 Q_N Q HOLD VSS sg13_lv_nmos w=12u l=0.13u ng=8
XM4 Q Q_N HOLD VSS sg13_lv_nmos w=12u l=0.13u ng=8

* clock pair
XM5 TRACK CK TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=12
XM6 HOLD CK_N TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=12

* unit tail
XM7 TAIL VBN VSS VSS sg13_lv_nmos w=51u l=0.3u ng=34

* loads
XP1 Q_N VBP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=8
XP2 Q VBP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=8
.ENDS cml_latch_p
