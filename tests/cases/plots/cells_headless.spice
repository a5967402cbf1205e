* lna_core, extracted by the project
* lna_core
.subckt lna_core gp gn sp sn dp dn vcas vss
+ gp gn sp sn dp dn vcas vss
.ends lna_core
* tune_array, extracted by Magic
.subckt tune_array dp dn b0 b1 b2 vdd vss
.ends tune_array
* mixer
.subckt mixer dp dn lo_p lo_n m_p m_n vb_gm vbp_mix vb_lo_p vb_lo_n vdd vss
.ends mixer
