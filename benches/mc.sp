mc: centre of the filter at the committed typical point, without a search
.include $ROOT/specs/bpf_point.spi
.param vd_set={vd_typ} ib1_set={ib1_typ} ib2_set={ib2_typ}
.include $ROOT/benches/bpf_testbench.spi
.control
set num_threads=1
ac lin 401 0.5g 4.5g
let s21 = 2*v(ol)
let s21re = real(s21)
let s21im = imag(s21)
wrdata mc_s21.txt s21re s21im
.endc
.end
