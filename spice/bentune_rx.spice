* bentune receive channel

.include lna.spice

.subckt bentune_rx rf_p rf_n lo_p lo_n lo_q_p lo_q_n if_p if_n if_q_p if_q_n test_out ibias sck sdi csb rst_n fuse2 fuse1 fuse0 sdo vdd vss

* signal path
xlna rf_p rf_n dp dn code0 code1 code2 gain1 vb_lna vcas vdd vss lna
xmix dp dn lo_p lo_n m_p m_n shunt vb_gm vbp_mix vb_lo_p vb_lo_n vss vdd vss mixer
xpma m_p m_n if_p if_n vcm vbn_pma vbp_pma cmfb vdd vss pma

* Q path, its supply through vsense_q so that a bench can read its current
vsense_q vdd vdd_q 0
xmix_q dp dn lo_q_p lo_q_n mq_p mq_n shunt vb_gm_q vbp_mix_q vb_lo_q_p vb_lo_q_n q_en_b vdd_q vss mixer
xpma_q mq_p mq_n if_q_p if_q_n vcm vbn_pma_q vbp_pma_q cmfb_q vdd_q vss pma
xqbias q_en test_en vb_gm vbp_mix vbn_pma vbp_pma vb_gm_q vbp_mix_q vbn_pma_q vbp_pma_q vb_lo_q_p vb_lo_q_n cmfb_q vdd_q vss q_bias

* bias and test
xbias ibias test_en vb_lna vcas vb_gm vbp_mix vb_lo_p vb_lo_n vbn_pma vbp_pma vcm vb_det vdd vss bias
xdet dp dn test_en test_out vb_det vdd vss detector

* serial port and fuse input buffers
xbuf_sck sck vss vss vdd vdd sck_in sky130_fd_sc_hd__buf_2
xbuf_sdi sdi vss vss vdd vdd sdi_in sky130_fd_sc_hd__buf_2
xbuf_csb csb vss vss vdd vdd csb_in sky130_fd_sc_hd__buf_2
xbuf_rst rst_n vss vss vdd vdd rst_n_in sky130_fd_sc_hd__buf_2
xbuf_f2 fuse2 vss vss vdd vdd fuse2_in sky130_fd_sc_hd__buf_2
xbuf_f1 fuse1 vss vss vdd vdd fuse1_in sky130_fd_sc_hd__buf_2
xbuf_f0 fuse0 vss vss vdd vdd fuse0_in sky130_fd_sc_hd__buf_2

* test register on Icarus
aport_in [rst_n_in sck_in csb_in sdi_in fuse2_in fuse1_in fuse0_in] [d_rst_n d_sck d_csb d_sdi d_fuse2 d_fuse1 d_fuse0] port_adc
aregister [d_rst_n d_sck d_csb d_sdi d_fuse2 d_fuse1 d_fuse0] [d_sdo d_test_en d_q_en d_gain1 d_gain0 d_code2 d_code1 d_code0] test_register
aport_out [d_sdo d_test_en d_q_en d_gain1 d_gain0 d_code2 d_code1 d_code0] [sdo_reg test_en_reg q_en_reg gain1_reg gain0_reg code2_reg code1_reg code0_reg] port_dac
* One threshold, because a sample between two thresholds reaches Icarus as x
* and Verilog takes both 0 to x and x to 1 as a rising edge.
.model port_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model port_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=200p t_fall=200p)
.model test_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_register_cosim.vvp"]

* register output drivers
xbuf_sdo sdo_reg vss vss vdd vdd sdo sky130_fd_sc_hd__buf_2
xbuf_ten test_en_reg vss vss vdd vdd test_en sky130_fd_sc_hd__buf_2
xbuf_qen q_en_reg vss vss vdd vdd q_en sky130_fd_sc_hd__buf_2
xbuf_g1 gain1_reg vss vss vdd vdd gain1 sky130_fd_sc_hd__buf_2
xbuf_g0 gain0_reg vss vss vdd vdd gain0 sky130_fd_sc_hd__buf_2
xbuf_c2 code2_reg vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_c1 code1_reg vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_c0 code0_reg vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2

* gain decode: low mode (gain1) steers the LNA, mid and low close the shunt
xor_shunt gain1 gain0 vss vss vdd vdd shunt sky130_fd_sc_hd__or2_1

* Q Gm bias clear while the Q path is off
xinv_qen q_en vss vss vdd vdd q_en_b sky130_fd_sc_hd__inv_1

.ends bentune_rx
