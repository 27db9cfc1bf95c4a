* BAMCO model check: the whole amplifier in each state at the model's fixed drive, and its output noise
.include $ROOT/benches/fixture.sp

.param en2_level={vdd} en3_level={vdd} en4_level={vdd}
Ven1 en1s 0 {vdd}
Ven2 en2s 0 {en2_level}
Ven3 en3s 0 {en3_level}
Ven4 en4s 0 {en4_level}
Ren1 en1s en1 200
Ren2 en2s en2 200
Ren3 en3s en3 200
Ren4 en4s en4 200

.save v(xdut.g1_p) v(xdut.g1_n)

.control
set num_threads=1
set appendwrite
option interp

* states 4, 3, 2 and 1: the enables drop from the top, and each state starts from its operating point
@STATES@
.endc
.end
