* ==============================================================================
* cml2cmos.cdl    CML to CMOS converter, mirror amplifier and inverter
* ==============================================================================

.SUBCKT cml2cmos A A_N Y VBN VBP VDD VSS
*.PININFO A:I A_N:I Y:O VBN:I VBP:I VDD:B VSS:B

* input pair
XM1 MIRROR A_N TAIL VSS sg13_lv_nmos w=3u l=0.13u ng=4
XM2 OUT A TAIL VSS sg13_lv_nmos w=3u l=0.13u ng=4

* three unit tails
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=51u l=0.3u ng=34
XM4 TAIL VBN VSS VSS sg13_lv_nmos w=51u l=0.3u ng=34
XM6 TAIL VBN VSS VSS sg13_lv_nmos w=51u l=0.3u ng=34

* mirror load, output side half as wide again as the diode
XP1 MIRROR MIRROR VDD VDD sg13_lv_pmos w=3u l=0.13u ng=4
XP2 OUT MIRROR VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=6

* output inverter
XM5 Y OUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XP3 Y OUT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
.ENDS cml2cmos
