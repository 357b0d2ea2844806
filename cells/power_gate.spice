.subckt power_gate dvdd vss en ready_n clamp_seq vvdd en_seq en_n clamp clamp_n
+ lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0
+ rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0

* HEADER
* Thick oxide, because an LV PMOS of the same on-resistance leaks over 5 nA at ff and 85 C.
xhdr vvdd en_n dvdd dvdd sg13_hv_pmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   $ 57 to 144 ohm on, 1.8 nA off at ff 85 C
cwv vvdd vss 200f   $ rail wire-load estimate
xcdec vvdd vss cap_cmim w=36u l=36u   $ about 2 pF, holds vvdd at a clock edge and through the header's turn-on

* ALWAYS-ON CELLS
* These stay on dvdd and are placed by hand outside the synthesised netlist, so the flow's
* timing does not see them.
xinv_en en_n en dvdd vss sg13g2_inv_1

* ENABLE DELAY
* The sequencer sees en only once vvdd is up (under 10 ns at every corner), so its flops
* leave reset on a full rail.
xrd en_n delay vss rppd w=0.5u l=96u b=0   $ about 50 kohm
xcd delay vss cap_cmim w=25u l=25u         $ about 0.94 pF, 47 ns with the resistor
xinv_delay en_delayed delay dvdd vss sg13g2_inv_1
xand_en en_seq en en_delayed dvdd vss sg13g2_and2_1

* RUN AND CLAMP
* The clamp is held on while ready_n reads not ready, whatever the gated domain does.
xnor_run run en_n ready_n dvdd vss sg13g2_nor2_1
xinv_run run_n run dvdd vss sg13g2_inv_1
* Below about 0.3 V of dvdd the two cells leak more than they drive, and on a fast dvdd
* rise run read high for 10 ns at ff and 85 C. The capacitors hold run at vss and make
* run_n follow dvdd until the cells can drive.
xcrun run vss cap_cmim w=6u l=6u          $ about 54 fF, run under 0.18 dvdd above the logic level
xcrunn dvdd run_n cap_cmim w=8u l=8u      $ about 96 fF, twice the pull-down gates and wire
xoai_clamp clamp_n clamp_seq ready_n en dvdd vss sg13g2_o21ai_1
xinv_clamp clamp clamp_n dvdd vss sg13g2_inv_1

* TRIM LINE PULL-DOWNS
* Hold every set and reset line at vss unless the sequencer runs, so no level-shifter input
* floats while vvdd is off or ramping. Minimum width keeps the line's load small.
xpl5 lset5 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpl4 lset4 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpl3 lset3 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpl2 lset2 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpl1 lset1 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpl0 lset0 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xql5 lrst5 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xql4 lrst4 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xql3 lrst3 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xql2 lrst2 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xql1 lrst1 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xql0 lrst0 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpr5 rset5 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpr4 rset4 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpr3 rset3 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpr2 rset2 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpr1 rset1 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xpr0 rset0 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xqr5 rrst5 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xqr4 rrst4 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xqr3 rrst3 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xqr2 rrst2 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xqr1 rrst1 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xqr0 rrst0 run_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

* WIRE LOADS
cwe en_n vss 10f       $ wire-load estimate, header gate route
cwd delay vss 2f       $ wire-load estimate
cwr run_n vss 20f      $ wire-load estimate, 24 pull-down gates
.ends power_gate
