* ANALOG PART
* Everything on avdd, with the level shifters that the sequencer drives.
.subckt anntrim_analog avdd dvdd vss inp inn out ready_n bias_en bias_en_n clamp clamp_n
+ lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0
+ rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0

* ENABLE AND CLAMP SHIFTERS
xls_bias dvdd avdd vss bias_en bias_en_n en_a en_a_n level_shifter
xls_clamp dvdd avdd vss clamp clamp_n clamp_a clamp_a_n level_shifter

* TRIM SHIFTERS
xls_l5 dvdd avdd vss lset5 lrst5 sl5 sl5_n level_shifter
xls_l4 dvdd avdd vss lset4 lrst4 sl4 sl4_n level_shifter
xls_l3 dvdd avdd vss lset3 lrst3 sl3 sl3_n level_shifter
xls_l2 dvdd avdd vss lset2 lrst2 sl2 sl2_n level_shifter
xls_l1 dvdd avdd vss lset1 lrst1 sl1 sl1_n level_shifter
xls_l0 dvdd avdd vss lset0 lrst0 sl0 sl0_n level_shifter
xls_r5 dvdd avdd vss rset5 rrst5 sr5 sr5_n level_shifter
xls_r4 dvdd avdd vss rset4 rrst4 sr4 sr4_n level_shifter
xls_r3 dvdd avdd vss rset3 rrst3 sr3 sr3_n level_shifter
xls_r2 dvdd avdd vss rset2 rrst2 sr2 sr2_n level_shifter
xls_r1 dvdd avdd vss rset1 rrst1 sr1 sr1_n level_shifter
xls_r0 dvdd avdd vss rset0 rrst0 sr0 sr0_n level_shifter

* BIAS AND READY
xbias avdd dvdd vss en_a en_a_n ib_in ib_s2 ib_out ready_bias bias
xld avdd dvdd vss ready_bias ready_n level_down

* SIGNAL PATH
* The first stage's outn falls as inp rises, so it feeds the second stage's positive input.
xin avdd vss inp inn d1p d1n ib_in sl5 sl4 sl3 sl2 sl1 sl0 sr5 sr4 sr3 sr2 sr1 sr0 input_stage
xs2 avdd vss d1n d1p g3 out ib_s2 stage2
xout avdd vss g3 out ib_out clamp_a clamp_a_n en_a_n output_stage

* WIRE LOADS
* Estimated from the expected route between blocks; they go once the top is drawn.
cw_d1p d1p vss 20f
cw_d1n d1n vss 20f
cw_g3 g3 vss 15f
cw_out out vss 30f
cw_ib_in ib_in vss 10f
cw_ib_s2 ib_s2 vss 10f
cw_ib_out ib_out vss 10f
.ends anntrim_analog

* WHOLE CIRCUIT
* The sequencer subcircuit comes from the gate-level netlist or from the RTL in d_cosim. It runs
* on vvdd, which the power gate switches off with en; the power gate's always-on cells drive
* bias_en, the clamp and the trim lines' pull-downs from dvdd.
.subckt anntrim avdd dvdd vss inp inn out en clk trim_sign trim4 trim3 trim2 trim1 trim0
xpg dvdd vss en ready_n clamp_seq vvdd en_seq en_n clamp clamp_n
+ lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0
+ rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0 power_gate
xseq vvdd vss en_seq clk ready_n trim_sign trim4 trim3 trim2 trim1 trim0 clamp_seq
+ lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0
+ rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0 sequencer
xana avdd dvdd vss inp inn out ready_n en en_n clamp clamp_n
+ lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0
+ rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0 anntrim_analog
.ends anntrim
