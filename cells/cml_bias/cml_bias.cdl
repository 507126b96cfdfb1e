* ==============================================================================
* cml_bias.cdl    constant-gm bias with start-up and VBP replica
* ==============================================================================

.SUBCKT cml_bias VBN VBP VDD VSS
*.PININFO VBN:O VBP:O VDD:B VSS:B

* beta multiplier, K = 4, MN2 cascoded, R1 eight rsil segments and an rppd one in series
XMN1  NG    NG    VSS   VSS   sg13_lv_nmos w=1u l=1u ng=1
XMN2  Y     NG    NS    VSS   sg13_lv_nmos w=4u l=1u ng=4
XMN2C PG    VC    Y     VSS   sg13_lv_nmos w=4u l=0.5u ng=4
XR1A  NS    NR1   VSS   rsil w=0.5u l=87.75u b=0
XR1B  NR1   NR2   VSS   rsil w=0.5u l=87.75u b=0
XR1C  NR2   NR3   VSS   rsil w=0.5u l=87.75u b=0
XR1D  NR3   NR4   VSS   rsil w=0.5u l=87.75u b=0
XR1E  NR4   NR5   VSS   rsil w=0.5u l=87.75u b=0
XR1F  NR5   NR6   VSS   rsil w=0.5u l=87.75u b=0
XR1G  NR6   NR7   VSS   rsil w=0.5u l=87.75u b=0
XR1H  NR7   NR8   VSS   rsil w=0.5u l=87.75u b=0
XR1R  NR8   VSS   VSS   rppd w=0.5u l=5.89u b=0
XMP3  PG    PG    VDD   VDD   sg13_lv_pmos w=9u l=1.5u ng=5
XMP4  NG    PG    VDD   VDD   sg13_lv_pmos w=9u l=1.5u ng=5

* cascode gate, one MN1 voltage and one core current through R2 above VSS
XMPB  VC    PG    VDD   VDD   sg13_lv_pmos w=9u l=1.5u ng=5
XR2   VC    NB    VDD   rppd w=0.5u l=50u b=0
XMNB  NB    NB    VSS   VSS   sg13_lv_nmos w=1u l=1u ng=1

* start-up: SU stays high and MS3 pulls PG down until the cascode gate rises
XMS1  SU    VSS   VDD   VDD   sg13_lv_pmos w=0.5u l=3u ng=1
XMS2  SU    VC    VSS   VSS   sg13_lv_nmos w=1u l=1u ng=1
XMS3  PG    SU    VSS   VSS   sg13_lv_nmos w=0.5u l=2u ng=1

* output: seven core currents, mirrored four times into the unit tail diode
XMN5  Y5    NG    VSS   VSS   sg13_lv_nmos w=7u l=1u ng=7
XMN5C PD    VC    Y5    VSS   sg13_lv_nmos w=21u l=0.5u ng=14
XMP6  PD    PD    VDD   VDD   sg13_lv_pmos w=16u l=0.5u ng=8
XMP7  VBN   PD    VDD   VDD   sg13_lv_pmos w=64u l=0.5u ng=32
XMD   VBN   VBN   VSS   VSS   sg13_lv_nmos w=51u l=0.3u ng=34

* VBP replica: load, track and clock devices and tail of one cml_latch_p half
XMRL  REP   VBP   VDD   VDD   sg13_lv_pmos w=4u l=0.13u ng=8
XMRD  REP   VDD   RA    VSS   sg13_lv_nmos w=10u l=0.13u ng=8
XMRC  RA    VDD   RB    VSS   sg13_lv_nmos w=8u l=0.13u ng=6
XMRT  RB    VBN   VSS   VSS   sg13_lv_nmos w=51u l=0.3u ng=34

* reference, 4 of 15 equal units below VDD
XRD1   VDD   D1    VSS rhigh w=0.5u l=2.5u b=0
XRD2   D1    D2    VSS rhigh w=0.5u l=2.5u b=0
XRD3   D2    D3    VSS rhigh w=0.5u l=2.5u b=0
XRD4   D3    REF   VSS rhigh w=0.5u l=2.5u b=0
XRD5   REF   D5    VSS rhigh w=0.5u l=2.5u b=0
XRD6   D5    D6    VSS rhigh w=0.5u l=2.5u b=0
XRD7   D6    D7    VSS rhigh w=0.5u l=2.5u b=0
XRD8   D7    D8    VSS rhigh w=0.5u l=2.5u b=0
XRD9   D8    D9    VSS rhigh w=0.5u l=2.5u b=0
XRD10  D9    D10   VSS rhigh w=0.5u l=2.5u b=0
XRD11  D10   D11   VSS rhigh w=0.5u l=2.5u b=0
XRD12  D11   D12   VSS rhigh w=0.5u l=2.5u b=0
XRD13  D12   D13   VSS rhigh w=0.5u l=2.5u b=0
XRD14  D13   D14   VSS rhigh w=0.5u l=2.5u b=0
XRD15  D14   VSS   VSS rhigh w=0.5u l=2.5u b=0

* amplifier, REP against REF, output on VBP
XMAT  AT    NG    VSS   VSS   sg13_lv_nmos w=1u l=1u ng=1
XMA1  A1    REP   AT    VSS   sg13_lv_nmos w=2u l=0.5u ng=2
XMA2  A2    REF   AT    VSS   sg13_lv_nmos w=2u l=0.5u ng=2
XMP1  A1    A1    VDD   VDD   sg13_lv_pmos w=2u l=1u ng=1
XMP2  A2    A2    VDD   VDD   sg13_lv_pmos w=2u l=1u ng=1
XMO1  VBP   A1    VDD   VDD   sg13_lv_pmos w=2u l=1u ng=1
XMO2  A3    A2    VDD   VDD   sg13_lv_pmos w=2u l=1u ng=1
XMN3  A3    A3    VSS   VSS   sg13_lv_nmos w=4u l=1u ng=4
XMN4  VBP   A3    VSS   VSS   sg13_lv_nmos w=4u l=1u ng=4

* compensation, VBP to VDD
XMC   VDD   VBP   VDD   VDD   sg13_lv_pmos w=8u l=8u ng=4
.ENDS cml_bias
