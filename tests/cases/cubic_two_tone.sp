Two-tone run of a known cubic
* The output is 10 x - 333.33 x^3 of the source's open-circuit voltage x, so
* IIP3 is 4/3 x 10/333.33 = 0.04 V^2 of peak tone, -10.00 dBm available from 50 ohm.
* The base node is 2 x - 20 x^3, 0.1333 V^2, -4.77 dBm.

* drive two tones, 31.000 and 31.050 GHz, from 50 ohm
Vtone1 source mid 0 sin(0 1m 31.000G)
Vtone2 mid 0 0 sin(0 1m 31.050G)
Rsource source port1 50
Rinput port1 0 50

* shape the output and the base
Bout rfout 0 v = 10 * v(source) - 333.333333 * v(source) * v(source) * v(source)
Rload rfout 0 50
Bbase base 0 v = 2 * v(source) - 20 * v(source) * v(source) * v(source)
Rbase base 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alter vtone1 sin = [ 0 2e-3 31.000e9 ]
alter vtone2 sin = [ 0 2e-3 31.050e9 ]
tran 0.25p 140n 0 0.25p
let vout = v(rfout)
let vsource = v(source)
let vbase2 = v(base)
wrdata iip3_low.txt vout vsource vbase2
alter vtone1 sin = [ 0 6.3246e-3 31.000e9 ]
alter vtone2 sin = [ 0 6.3246e-3 31.050e9 ]
tran 0.25p 140n 0 0.25p
let vout = v(rfout)
let vsource = v(source)
let vbase2 = v(base)
wrdata iip3_high.txt vout vsource vbase2
.endc
.end
