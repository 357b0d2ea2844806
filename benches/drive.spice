* Trim and enable drive for DC and AC benches: the code's set and reset levels through kit
* buffers on dvdd, as the sequencer drives the level shifters once the trims are released.
* The code is the voltage on node code, so that a DC sweep steps through the codes.
.subckt trim_drive dvdd vss code bias_en bias_en_n clamp clamp_n
+ lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0
+ rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0
+ clamped=0

* DECODER
* left and right are solved nodes that can land a hair under an integer, so each bit
* rounds them before its floors.
bleft left vss v = 31 - floor(v(code) + 0.5001)
bright right vss v = 31 + floor(v(code) + 0.5001)
bl0 l0 vss v = floor(v(left)+0.5) - 2*floor((v(left)+0.5)/2)
bl1 l1 vss v = floor((v(left)+0.5)/2) - 2*floor((v(left)+0.5)/4)
bl2 l2 vss v = floor((v(left)+0.5)/4) - 2*floor((v(left)+0.5)/8)
bl3 l3 vss v = floor((v(left)+0.5)/8) - 2*floor((v(left)+0.5)/16)
bl4 l4 vss v = floor((v(left)+0.5)/16) - 2*floor((v(left)+0.5)/32)
bl5 l5 vss v = floor((v(left)+0.5)/32) - 2*floor((v(left)+0.5)/64)
br0 r0 vss v = floor(v(right)+0.5) - 2*floor((v(right)+0.5)/2)
br1 r1 vss v = floor((v(right)+0.5)/2) - 2*floor((v(right)+0.5)/4)
br2 r2 vss v = floor((v(right)+0.5)/4) - 2*floor((v(right)+0.5)/8)
br3 r3 vss v = floor((v(right)+0.5)/8) - 2*floor((v(right)+0.5)/16)
br4 r4 vss v = floor((v(right)+0.5)/16) - 2*floor((v(right)+0.5)/32)
br5 r5 vss v = floor((v(right)+0.5)/32) - 2*floor((v(right)+0.5)/64)

* ENABLE AND CLAMP
vbe nbe vss {dvdd}
vbn nbn vss 0
vcl ncl vss {dvdd*clamped}
vcn ncn vss {dvdd*(1-clamped)}
xbe bias_en nbe dvdd vss sg13g2_buf_1
xbn bias_en_n nbn dvdd vss sg13g2_buf_1
xcl clamp ncl dvdd vss sg13g2_buf_1
xcn clamp_n ncn dvdd vss sg13g2_buf_1

* LEFT LADDER
* A segment that stays in the ladder has its switch reset.
bls5 nls5 vss v = {dvdd}*(1-v(l5))
bls4 nls4 vss v = {dvdd}*(1-v(l4))
bls3 nls3 vss v = {dvdd}*(1-v(l3))
bls2 nls2 vss v = {dvdd}*(1-v(l2))
bls1 nls1 vss v = {dvdd}*(1-v(l1))
bls0 nls0 vss v = {dvdd}*(1-v(l0))
blr5 nlr5 vss v = {dvdd}*v(l5)
blr4 nlr4 vss v = {dvdd}*v(l4)
blr3 nlr3 vss v = {dvdd}*v(l3)
blr2 nlr2 vss v = {dvdd}*v(l2)
blr1 nlr1 vss v = {dvdd}*v(l1)
blr0 nlr0 vss v = {dvdd}*v(l0)
xls5 lset5 nls5 dvdd vss sg13g2_buf_1
xls4 lset4 nls4 dvdd vss sg13g2_buf_1
xls3 lset3 nls3 dvdd vss sg13g2_buf_1
xls2 lset2 nls2 dvdd vss sg13g2_buf_1
xls1 lset1 nls1 dvdd vss sg13g2_buf_1
xls0 lset0 nls0 dvdd vss sg13g2_buf_1
xlr5 lrst5 nlr5 dvdd vss sg13g2_buf_1
xlr4 lrst4 nlr4 dvdd vss sg13g2_buf_1
xlr3 lrst3 nlr3 dvdd vss sg13g2_buf_1
xlr2 lrst2 nlr2 dvdd vss sg13g2_buf_1
xlr1 lrst1 nlr1 dvdd vss sg13g2_buf_1
xlr0 lrst0 nlr0 dvdd vss sg13g2_buf_1

* RIGHT LADDER
brs5 nrs5 vss v = {dvdd}*(1-v(r5))
brs4 nrs4 vss v = {dvdd}*(1-v(r4))
brs3 nrs3 vss v = {dvdd}*(1-v(r3))
brs2 nrs2 vss v = {dvdd}*(1-v(r2))
brs1 nrs1 vss v = {dvdd}*(1-v(r1))
brs0 nrs0 vss v = {dvdd}*(1-v(r0))
brr5 nrr5 vss v = {dvdd}*v(r5)
brr4 nrr4 vss v = {dvdd}*v(r4)
brr3 nrr3 vss v = {dvdd}*v(r3)
brr2 nrr2 vss v = {dvdd}*v(r2)
brr1 nrr1 vss v = {dvdd}*v(r1)
brr0 nrr0 vss v = {dvdd}*v(r0)
xrs5 rset5 nrs5 dvdd vss sg13g2_buf_1
xrs4 rset4 nrs4 dvdd vss sg13g2_buf_1
xrs3 rset3 nrs3 dvdd vss sg13g2_buf_1
xrs2 rset2 nrs2 dvdd vss sg13g2_buf_1
xrs1 rset1 nrs1 dvdd vss sg13g2_buf_1
xrs0 rset0 nrs0 dvdd vss sg13g2_buf_1
xrr5 rrst5 nrr5 dvdd vss sg13g2_buf_1
xrr4 rrst4 nrr4 dvdd vss sg13g2_buf_1
xrr3 rrst3 nrr3 dvdd vss sg13g2_buf_1
xrr2 rrst2 nrr2 dvdd vss sg13g2_buf_1
xrr1 rrst1 nrr1 dvdd vss sg13g2_buf_1
xrr0 rrst0 nrr0 dvdd vss sg13g2_buf_1
.ends trim_drive
