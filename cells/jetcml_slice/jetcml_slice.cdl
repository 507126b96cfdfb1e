* ==============================================================================
* jetcml_slice.cdl    abutted slice of the supply study
* ==============================================================================

.SUBCKT jetcml_slice CLK CLK_N CKR CKR_N CKP CKP_N RM_D RM_D_N RM_CK RM_CK_N RM_Q RM_Q_N RS_D RS_D_N RS_CK RS_CK_N RS_Q RS_Q_N
+ PM_D PM_D_N PM_CK PM_CK_N PM_Q PM_Q_N PS_D PS_D_N PS_CK PS_CK_N PS_Q PS_Q_N VBN VBP VDD VSS
*.PININFO CLK:I CLK_N:I CKR:O CKR_N:O CKP:O CKP_N:O RM_D:I RM_D_N:I RM_CK:I RM_CK_N:I RM_Q:O RM_Q_N:O RS_D:I RS_D_N:I
*.PININFO RS_CK:I RS_CK_N:I RS_Q:O RS_Q_N:O PM_D:I PM_D_N:I PM_CK:I PM_CK_N:I PM_Q:O PM_Q_N:O PS_D:I PS_D_N:I
*.PININFO PS_CK:I PS_CK_N:I PS_Q:O PS_Q_N:O VBN:O VBP:O VDD:B VSS:B

* row ends and bias
XTAPL VBN VBP VDD VSS cml_tap
XBIAS VBN VBP VDD VSS cml_bias

* divider r
XRM   RM_D RM_D_N RM_CK RM_CK_N RM_Q RM_Q_N VBN VBP VDD VSS cml_latch_r
XRS   RS_D RS_D_N RS_CK RS_CK_N RS_Q RS_Q_N VBN VBP VDD VSS cml_latch_r

* clock buffers, one a divider, on one clock input
XCLKR CLK CLK_N CKR CKR_N VBN VBP VDD VSS cml_buf
XCLKP CLK CLK_N CKP CKP_N VBN VBP VDD VSS cml_buf

* divider p
XPM   PM_D PM_D_N PM_CK PM_CK_N PM_Q PM_Q_N VBN VBP VDD VSS cml_latch_p
XPS   PS_D PS_D_N PS_CK PS_CK_N PS_Q PS_Q_N VBN VBP VDD VSS cml_latch_p

XTAPR VBN VBP VDD VSS cml_tap
.ENDS jetcml_slice
