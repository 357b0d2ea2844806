* Sequencer from its RTL in d_cosim (Icarus), with the port list of the gate-level netlist.
* Each output leaves through a kit buffer on the sequencer's supply (vvdd in the chip), so the
* level shifters see a real driver. The RTL keeps its state while vvdd is off, so only the
* gate-level benches show the state lost in power-down.
.subckt sequencer dvdd vss en clk ready_n trim_sign trim4 trim3 trim2 trim1 trim0 clamp
+ lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0
+ rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0

* INPUT BRIDGES
* One threshold. With a band between two, an edge sampled inside it reads as unknown, and
* Icarus takes 0 to x and x to 1 as two rising edges, so the enable age counted one clock
* edge twice and a normal start at ss_cold came out late.
ain [en clk ready_n trim_sign trim4 trim3 trim2 trim1 trim0]
+ [d_en d_clk d_ready_n d_sign d_t4 d_t3 d_t2 d_t1 d_t0] logic_in
.model logic_in adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd})

* RTL
acore [d_en d_clk d_ready_n d_sign d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_cl d_ls5 d_ls4 d_ls3 d_ls2 d_ls1 d_ls0 d_lr5 d_lr4 d_lr3 d_lr2 d_lr1 d_lr0
+ d_rs5 d_rs4 d_rs3 d_rs2 d_rs1 d_rs0 d_rr5 d_rr4 d_rr3 d_rr2 d_rr1 d_rr0] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_pins.vvp"]

* OUTPUT BRIDGES
aout [d_cl d_ls5 d_ls4 d_ls3 d_ls2 d_ls1 d_ls0 d_lr5 d_lr4 d_lr3 d_lr2 d_lr1 d_lr0
+ d_rs5 d_rs4 d_rs3 d_rs2 d_rs1 d_rs0 d_rr5 d_rr4 d_rr3 d_rr2 d_rr1 d_rr0]
+ [q_cl q_ls5 q_ls4 q_ls3 q_ls2 q_ls1 q_ls0 q_lr5 q_lr4 q_lr3 q_lr2 q_lr1 q_lr0
+ q_rs5 q_rs4 q_rs3 q_rs2 q_rs1 q_rs0 q_rr5 q_rr4 q_rr3 q_rr2 q_rr1 q_rr0] logic_out
* Edges of 1 ns: with 0.2 ns the wake transient stopped at a clamp release.
.model logic_out dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=1n t_fall=1n)

* OUTPUT BUFFERS
xcl clamp q_cl dvdd vss sg13g2_buf_1
xls5 lset5 q_ls5 dvdd vss sg13g2_buf_1
xls4 lset4 q_ls4 dvdd vss sg13g2_buf_1
xls3 lset3 q_ls3 dvdd vss sg13g2_buf_1
xls2 lset2 q_ls2 dvdd vss sg13g2_buf_1
xls1 lset1 q_ls1 dvdd vss sg13g2_buf_1
xls0 lset0 q_ls0 dvdd vss sg13g2_buf_1
xlr5 lrst5 q_lr5 dvdd vss sg13g2_buf_1
xlr4 lrst4 q_lr4 dvdd vss sg13g2_buf_1
xlr3 lrst3 q_lr3 dvdd vss sg13g2_buf_1
xlr2 lrst2 q_lr2 dvdd vss sg13g2_buf_1
xlr1 lrst1 q_lr1 dvdd vss sg13g2_buf_1
xlr0 lrst0 q_lr0 dvdd vss sg13g2_buf_1
xrs5 rset5 q_rs5 dvdd vss sg13g2_buf_1
xrs4 rset4 q_rs4 dvdd vss sg13g2_buf_1
xrs3 rset3 q_rs3 dvdd vss sg13g2_buf_1
xrs2 rset2 q_rs2 dvdd vss sg13g2_buf_1
xrs1 rset1 q_rs1 dvdd vss sg13g2_buf_1
xrs0 rset0 q_rs0 dvdd vss sg13g2_buf_1
xrr5 rrst5 q_rr5 dvdd vss sg13g2_buf_1
xrr4 rrst4 q_rr4 dvdd vss sg13g2_buf_1
xrr3 rrst3 q_rr3 dvdd vss sg13g2_buf_1
xrr2 rrst2 q_rr2 dvdd vss sg13g2_buf_1
xrr1 rrst1 q_rr1 dvdd vss sg13g2_buf_1
xrr0 rrst0 q_rr0 dvdd vss sg13g2_buf_1
.ends sequencer
