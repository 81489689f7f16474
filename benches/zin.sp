zin: impedance of one active inductor at X, at three control currents, V_D at the corner's calibrated point
XDUT X P VD G VDD 0 ai
VDD VDD 0 dc {vdd}
* vd_set is given by namlay bench zin, from specs/bpf_corners.toml
VVD VD 0 dc {vd_set}
* mirror reference as in the filter, the output units are inside the cell
.include $ROOT/benches/zin_reference.spi
IIB IB 0 dc 25u
* test current into X, AC only so that the bias stays the cell's own
IX 0 X dc 0 ac 1
.control
set num_threads=1
op
let vd_v = v(vd)
echo "vd_v = $&vd_v"
alter iib dc=10u
ac dec 100 10meg 20g
let zre = real(v(x))
let zim = imag(v(x))
wrdata zin_low.txt zre zim
destroy all
alter iib dc=25u
ac dec 100 10meg 20g
let zre = real(v(x))
let zim = imag(v(x))
wrdata zin_mid.txt zre zim
destroy all
alter iib dc=45u
ac dec 100 10meg 20g
let zre = real(v(x))
let zim = imag(v(x))
wrdata zin_high.txt zre zim
.endc
.end
