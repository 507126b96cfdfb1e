* jetcml buf input capacitance bench: admittance of pin A at balance
* ==============================================================================
* buf_cin.sp    cml_buf input capacitance of pin A
* ==============================================================================

* supplies and bias
vdd     vdd     0       {vdd}
iref    vdd     vbn     200u
xmref   vbn     vbn     0       0       sg13_lv_nmos w=51u l=0.3u ng=34
vbp     vbp     0       {vdd - 0.5}

* A driven at common mode, A_N held there
va      a       0       dc {vdd - 0.15} ac 1
van     a_n     0       dc {vdd - 0.15}

* device under test and load
xdut    a       a_n     y       y_n     vbn     vbp     vdd     0       cml_buf
xload   y       y_n     z       z_n     vbn     vbp     vdd     0       cml_buf
cy      y       0       2f
cyn     y_n     0       2f

.control
set noaskquit
ac lin 1 100meg 100meg
let cin = imag(-i(va)) / (2 * pi * frequency) * 1e15
echo "cin_ff = $&cin"
.endc

.end
