.subckt level_shifter dvdd avdd vss set reset out out_n

* INPUT PULL-DOWNS
* Driven straight from dvdd logic, so they must flip the latch with about 1 V of gate drive.
xmns sa set vss vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmnr sb reset vss vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* LATCH
* sa must come up high with avdd, so the PMOS on sa and the NMOS on sb are the stronger ones.
xmpa sa sb avdd avdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb sb sa avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmna sa sb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb sb sa vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-UP IMBALANCE
* About 96 fF each. After a 1 us avdd dropout the high latch node still holds about 0.3 V;
* with 14 fF the latch came back in its old state, with 96 fF it powers up low for 3 us to
* 1 ms ramps at every corner (dropout case of the block bench).
xca avdd sa cap_cmim w=8u l=8u
xcb sb vss cap_cmim w=8u l=8u

* OUTPUT INVERTERS
xmpo out sa avdd avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmno out sa vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpn out_n sb avdd avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmnn out_n sb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* WIRE LOADS
cwa sa vss 2f   $ wire-load estimate
cwb sb vss 2f   $ wire-load estimate

.ends level_shifter
