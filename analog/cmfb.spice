.subckt cmfb OUTP OUTN VCM VBP_CM VBN_CMFB EN VDDA VSS

* tails, opened first in power-down
xta ta VBN_CMFB VSS VSS sg13_lv_nmos w=2.5u l=2u ng=5   $ five unit tails, 0.75 uA
xtb tb VBN_CMFB VSS VSS sg13_lv_nmos w=2.5u l=2u ng=5
xsa sa EN ta VSS sg13_lv_nmos w=0.5u l=0.13u   $ series switch, a few mV at 0.75 uA
xsb sb EN tb VSS sg13_lv_nmos w=0.5u l=0.13u

* difference pairs, each output against vcm
xa1 sense OUTP sa VSS sg13_lv_nmos w=2u l=1u   $ weak inversion, 10 uS at 0.375 uA, 3.5 fF on the node
xa2 VBP_CM VCM sa VSS sg13_lv_nmos w=2u l=1u
xb1 sense OUTN sb VSS sg13_lv_nmos w=2u l=1u
xb2 VBP_CM VCM sb VSS sg13_lv_nmos w=2u l=1u

* diode loads
xld VBP_CM VBP_CM VDDA VDDA sg13_lv_pmos w=5u l=1u ng=5   $ five unit p tails, so each tail gets a fifth of 0.75 uA
xls sense sense VDDA VDDA sg13_lv_pmos w=5u l=1u ng=5     $ matches the pair's drain voltage on the sense side

* tails off in power-down
xoff VBP_CM EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u   $ minimum size, no current once the tails are open

.ends cmfb
