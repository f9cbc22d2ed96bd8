Bias mirror reference headroom
.options method=gear reltol=1e-4

* supply the idle vcc pin
Vvcc vcc 0 {vdd}

* feed the references with the PTAT mirror currents at -40 C
Iip1 0 ip1 0.134m
Iip2 0 ip2 0.63m

* draw the RF devices' base currents from the filtered outputs
Ivb1 vb1 0 0.4u
Ivb2 vb2 0 6u

* hold enb low, as in operation
Xdut ip1 ip2 vb1 vb2 vcc 0 0 enb1 bias_mirror

.control
set num_threads=1
op
let vref_max_v = 0.5 * (v(ip1) + v(ip2) + abs(v(ip1) - v(ip2)))
print v(ip1) v(ip2) v(vb1) v(vb2)
print vref_max_v
.endc
.end
