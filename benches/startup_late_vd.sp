startup_late_vd: the filter from VDD on, the control currents from zero, then VD, no testbench capacitor on its pins
.include $ROOT/specs/bpf_point.spi
XDUT IN OUT IB1 IB2 VD VDD 0 bpf
VDD VDD 0 dc {vdd} pwl(0 0 1n {vdd})
IIB1 IB1 0 dc {ib1_typ} pwl(0 0 10n 0 10.1n {ib1_typ})
IIB2 IB2 0 dc {ib2_typ} pwl(0 0 10n 0 10.1n {ib2_typ})
* VD waits 50 ns for the mirrors to settle, then ramps over 10 ns as in the kick bench. With a 1 ns
* ramp ngspice stops at tt with a time step too small, even with the step held to 50 ps.
VVD VD 0 dc {vd_typ} pwl(0 0 60n 0 70n {vd_typ})
.control
set num_threads=1
op
let idd_op = -i(vdd)
let vx1_op = v(xdut.x1)
echo "$&idd_op $&vx1_op" > startup_late_vd_op.txt
tran 0.1n 560n
let idd = -i(vdd)
let vx1 = v(xdut.x1)
wrdata startup_late_vd.txt idd vx1
.endc
.end
