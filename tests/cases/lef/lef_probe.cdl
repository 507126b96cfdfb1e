* ==============================================================================
* lef_probe.cdl    two-site cell for the LEF writer tests
* ==============================================================================

.SUBCKT lef_probe A Y VBN VBP
+ VDD VSS
*.PININFO A:I Y:O VBN:I VBP:I VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos W=1u L=0.13u
.ENDS lef_probe
