* ==============================================================================
* cml_tap.cdl    row end with VBN and VBP decoupling
* ==============================================================================

.SUBCKT cml_tap VBN VBP VDD VSS
*.PININFO VBN:I VBP:I VDD:B VSS:B

* VBN to VSS
XMN1 VSS VBN VSS VSS sg13_lv_nmos w=3u l=2.8u ng=2

* VBP to VDD
XMP1 VDD VBP VDD VDD sg13_lv_pmos w=1.2u l=2.8u ng=2
.ENDS cml_tap
