* Made-up extraction of the input stage in Magic's naming, for the noise grouping
.subckt input_stage avdd vss inp inn outp outn bias sl5 sl4 sl3 sl2 sl1 sl0 sr5 sr4 sr3 sr2 sr1 sr0
X0 tail inp outn tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.8u pre_layout=0
X1 xleft_n5 net_44_45_56 vss rppd l=1.48u w=1.5u b=0
X3 tail bias avdd avdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X6 vss sl0 xleft_n1 vss sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.45u pre_layout=0
X7 outp inn
+ tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.8u pre_layout=0
Rfloat0 net_30_27_28 0 1e15
.ends

.subckt stage2 avdd vss inp inn out vout bias
xmp1 dp inp sp sp sg13_hv_pmos w=16u l=2u ng=2
.ends stage2
