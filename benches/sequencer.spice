* ------------------------------------------------------------------------------
* sequencer.spice    selftest_seq in d_cosim driving the selects
* ------------------------------------------------------------------------------
* The clock is 10 MHz with 2 ns edges, reset is released at 300 ns and each
* deck drives test_src itself. Kit buffers on VDDD carry the selects into
* mairect and READY out to the measurements.

* ------------------------------------------------------------------------------
* Pin drivers
* ------------------------------------------------------------------------------
VCLK   clk_src   0         PULSE(0 {vddd} 50n 2n 2n 48n 100n)
VRST   rst_src   0         PWL(0 {vddd} 20n {vddd} 22n 0 300n 0 302n {vddd})
RCLK   clk_src   clk_pin   1k
RRST   rst_src   rst_pin   1k
RTEST  test_src  test_pin  1k

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* Both bridge thresholds sit at mid-supply. A band between them turns each
* clock edge into an X, and 0 to X to 1 counts as two rising edges.
AIN    [clk_pin rst_pin test_pin] [clk rst_n test_en] to_logic
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
ASEQ   [clk rst_n test_en]
+      [sel_norm_d sel_pos_d sel_neg_d sel_zero_d step1_d step0_d ready_d done_d] seq_logic
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest_seq.vvp"] delay=200p)
AOUT   [sel_norm_d sel_pos_d sel_neg_d sel_zero_d ready_d]
+      [sel_norm_a sel_pos_a sel_neg_a sel_zero_a ready_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p)

* ------------------------------------------------------------------------------
* Kit buffers
* ------------------------------------------------------------------------------
XBNORM  sel_norm  sel_norm_a  vddd  0  sg13g2_buf_1
XBPOS   sel_pos   sel_pos_a   vddd  0  sg13g2_buf_1
XBNEG   sel_neg   sel_neg_a   vddd  0  sg13g2_buf_1
XBZERO  sel_zero  sel_zero_a  vddd  0  sg13g2_buf_1
XBREADY ready     ready_a     vddd  0  sg13g2_buf_1
CREADY  ready     0           5f
