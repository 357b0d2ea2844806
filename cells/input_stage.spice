* LADDER UNITS
* Segments are strings of one rppd unit so that the binary ratio holds at every corner.
.subckt input_stage_unit a b vss
xr a b vss rppd w=1.5u l=1.48u   $ Ru = 302 ohm, Ru/R0 = 0.50 %
.ends input_stage_unit

.subckt input_stage_seg2 a b vss
x1 a m vss input_stage_unit
x2 m b vss input_stage_unit
.ends input_stage_seg2

.subckt input_stage_seg4 a b vss
x1 a m vss input_stage_seg2
x2 m b vss input_stage_seg2
.ends input_stage_seg4

.subckt input_stage_seg8 a b vss
x1 a m vss input_stage_seg4
x2 m b vss input_stage_seg4
.ends input_stage_seg8

.subckt input_stage_seg16 a b vss
x1 a m vss input_stage_seg8
x2 m b vss input_stage_seg8
.ends input_stage_seg16

.subckt input_stage_seg32 a b vss
x1 a m vss input_stage_seg16
x2 m b vss input_stage_seg16
.ends input_stage_seg32

* FIXED PART OF THE LOAD
.subckt input_stage_base a b vss
x1 a m1 vss rppd w=1.5u l=36.4u   $ Rb = 50.6 kohm in eight pieces
x2 m1 m2 vss rppd w=1.5u l=36.4u
x3 m2 m3 vss rppd w=1.5u l=36.4u
x4 m3 m4 vss rppd w=1.5u l=36.4u
x5 m4 m5 vss rppd w=1.5u l=36.4u
x6 m5 m6 vss rppd w=1.5u l=36.4u
x7 m6 m7 vss rppd w=1.5u l=36.4u
x8 m7 b vss rppd w=1.5u l=36.4u
.ends input_stage_base

* ONE LOAD WITH ITS LADDER
* Switch widths are 128u/2^K so that every shorted segment keeps the same fraction of its value
* (at most 5 % at ss, 85 C, 3.0 V) and the code stays linear.
.subckt input_stage_load top vss g5 g4 g3 g2 g1 g0
xb top n6 vss input_stage_base
x5 n6 n5 vss input_stage_seg32
x4 n5 n4 vss input_stage_seg16
x3 n4 n3 vss input_stage_seg8
x2 n3 n2 vss input_stage_seg4
x1 n2 n1 vss input_stage_seg2
x0 n1 vss vss input_stage_unit
xs5 n6 g5 n5 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ MSB
xs4 n5 g4 n4 vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3 n4 g3 n3 vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xs2 n3 g2 n2 vss sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xs1 n2 g1 n1 vss sg13_hv_nmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xs0 n1 g0 vss vss sg13_hv_nmos w=128u l=0.45u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u   $ LSB, full gate drive at vss
.ends input_stage_load

.subckt input_stage avdd vss inp inn outp outn bias sl5 sl4 sl3 sl2 sl1 sl0 sr5 sr4 sr3 sr2 sr1 sr0

* TAIL MIRROR
xmd bias bias avdd avdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 2.5 uA from bias
xmt tail bias avdd avdd sg13_hv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u   $ 1:8, 20 uA

* INPUT PAIR
* L is 0.8u because the kit draws a 3 nm length error per instance that area does not shrink,
* and below that it dominates the offset.
xmp1 outn inp tail tail sg13_hv_pmos w=160u l=0.8u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u   $ I/gm 43 mV at 27 C, wells at the tail
xmp2 outn inp tail tail sg13_hv_pmos w=160u l=0.8u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xmp3 outn inp tail tail sg13_hv_pmos w=160u l=0.8u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xmp4 outn inp tail tail sg13_hv_pmos w=160u l=0.8u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xmn1 outp inn tail tail sg13_hv_pmos w=160u l=0.8u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xmn2 outp inn tail tail sg13_hv_pmos w=160u l=0.8u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xmn3 outp inn tail tail sg13_hv_pmos w=160u l=0.8u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xmn4 outp inn tail tail sg13_hv_pmos w=160u l=0.8u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u

* LOADS
xleft outn vss sl5 sl4 sl3 sl2 sl1 sl0 input_stage_load
xright outp vss sr5 sr4 sr3 sr2 sr1 sr0 input_stage_load

.ends input_stage
