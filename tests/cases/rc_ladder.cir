* RC ladder for the raw file reader tests
.subckt rcsec a b
r1 a mid 1k
c1 mid 0 1p
r2 mid b 1k
.ends
.subckt rcpair a b
xb a m rcsec
xc m b rcsec
.ends
v1 in 0 dc 1 ac 1 pulse(0 1 1n 1n 1n 3n 10n)
r0 in 0 500
xa in out rcpair
c2 out 0 1p
r9 in lp 1k
c9 lp 0 1p
.control
set num_threads=1
op
tran 0.5n 6n
ac dec 2 1e6 1e10
set filetype=binary
setplot op1
write rc_ladder_binary.raw
set appendwrite
setplot tran1
write rc_ladder_binary.raw
setplot ac1
write rc_ladder_binary.raw
unset appendwrite
set filetype=ascii
setplot tran1
write rc_ladder_ascii.raw
set appendwrite
setplot ac1
write rc_ladder_ascii.raw
.endc
.end
