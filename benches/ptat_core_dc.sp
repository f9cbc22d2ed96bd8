PTAT core output ratio
.options method=gear reltol=1e-4

* supply, and enable through 1 kohm as from the pad
Vvcc vcc 0 {vdd}
Ren en vcc 1k

* hold both outputs at a reference collector's voltage
Vload1 ip1 0 0.9
Vload2 ip2 0 0.9

Xdut ip1 ip2 vcc 0 en enb ptat_core

* start from the live state, because the core also has a zero-current state
.nodeset v(xdut.nb)=0.85 v(xdut.pg)={vdd-0.7} v(xdut.eb)=0.06

.control
set num_threads=1
op
let ip1_ma = 1000 * i(vload1)
let ip2_ma = 1000 * i(vload2)
let current_ratio = i(vload2) / i(vload1)
print v(xdut.nb) v(xdut.pg) v(xdut.eb) v(xdut.vsw) v(xdut.su)
print ip1_ma ip2_ma current_ratio
.endc
.end
