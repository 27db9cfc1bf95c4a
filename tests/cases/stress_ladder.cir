* Stand-in MOS cells for the stress scan tests
.subckt sg13_lv_nmos d g s b w=1u l=1u ad=0 as=0 pd=0 ps=0
r1 d s 1meg
.ends
.subckt sg13_hv_nmos d g s b w=1u l=1u ad=0 as=0 pd=0 ps=0
r1 d s 1meg
.ends
.subckt leg top bottom peak=0.9
vds top mid pwl(0 0 1n 0.4 2n {-peak} 3n 0.1)
xm1 top top mid bottom sg13_lv_nmos w=1u l=0.13u ad=0.1p as=0.1p pd=1.2u ps=1.2u
r1 mid bottom 1k
.ends
.subckt cell a vss
xleg1 a vss leg
xleg2 a vss leg peak=1.2
xsw a vss vss vss sg13_hv_nmos w=2u l=0.45u ad=0.2p as=0.2p pd=2.2u ps=2.2u
.ends
va a 0 pwl(0 0 1n 1 2n 2.5 3n -3.1)
xdut a 0 cell
.control
set num_threads=1
tran 0.1n 3n
set filetype=binary
write stress_ladder.raw
.endc
.end
