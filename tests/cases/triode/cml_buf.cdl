* ==============================================================================
* cml_buf.cdl    cml_buf with a pair so narrow that the tail is in triode
* ==============================================================================

.SUBCKT cml_buf A A_N Y Y_N VBN VBP VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBN:I VBP:I VDD:B VSS:B

* pair, a fifth of the cell's own
XM1 Y_N A TAIL VSS sg13_lv_nmos w=1.04u l=0.13u ng=1
XM2 Y A_N TAIL VSS sg13_lv_nmos w=1.04u l=0.13u ng=1

* unit tail
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=51u l=0.3u ng=34

* loads
XR1 Y_N VDD VDD rppd w=0.5u l=3.1u b=0
XR2 Y VDD VDD rppd w=0.5u l=3.1u b=0
.ENDS cml_buf
