* power-mode sequencer, co-simulated in Icarus
asequencer_in [clk rst_n pd] [clk_logic rst_n_logic pd_logic] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
asequencer [clk_logic rst_n_logic pd_logic] [hdr_n1_logic hdr_n0_logic clamp_logic iso_logic hold_logic ready_logic] null sequencer
.model sequencer d_cosim simulation="ivlng" delay=0.2n sim_args=["$ROOT/build/rtl/cadet_sequencer.vvp"]
asequencer_out [hdr_n1_logic hdr_n0_logic clamp_logic iso_logic hold_logic ready_logic]
+ [hdr_n1_cell hdr_n0_cell clamp_cell iso_cell hold_cell ready] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* the synthesised sequencer's output stage: kit buffers on the always-on supply
xdrive_hdr_n0 hdr_n0 hdr_n0_cell vdd 0 sg13g2_buf_4
xdrive_hdr_n1 hdr_n1 hdr_n1_cell vdd 0 sg13g2_buf_4
xdrive_clamp clamp clamp_cell vdd 0 sg13g2_buf_2
xdrive_iso iso iso_cell vdd 0 sg13g2_buf_2
xdrive_hold pre_hold hold_cell vdd 0 sg13g2_buf_2
xload_ready ready 0 cparasitic c=5f
