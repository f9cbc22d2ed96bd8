Truka S-parameters
.include $ROOT/circuit/coil_q10.spice
.include $ROOT/circuit/cb_stage.spice
.include $ROOT/circuit/cascode_stage.spice
.include $ROOT/circuit/truka_lna.spice

.include $ROOT/benches/amplifier_ports.inc
.csparam Rbase=50

* guide the operating point to the live core
.include $ROOT/benches/operating_point.inc

.control
* sweep 1 to 80 GHz in 0.5 GHz steps
sp lin 159 1G 80G
wrs2p sparam.s2p

* sweep on to 300 GHz, where Q3's base return once made the output resistance negative
sp lin 221 80G 300G
wrs2p sparam_above.s2p

* find the gain to Q2's base with port 2 silent
alter vport2 ac = 0
* Sweep in 1 GHz steps, because a two-point linear sweep gives a single row.
ac lin 11 26G 36G
let base_gain = db(v(xdut.xgain.xcore.base2) / v(rfin))
let base_gain_31 = base_gain[5]
let base_gain_36 = base_gain[10]
echo "q2_base_gain_31_db = $&base_gain_31"
echo "q2_base_gain_36_db = $&base_gain_36"

* the low-gain mode: raise gain_low to the supply and sweep again
alter vport2 ac = 1
let full = @vsupply[dc]
alter vgain_low dc = $&full
sp lin 159 1G 80G
wrs2p sparam_low.s2p
sp lin 221 80G 300G
wrs2p sparam_low_above.s2p
.endc
.end
