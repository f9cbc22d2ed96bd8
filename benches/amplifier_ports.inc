* Ports and supply of the amplifier's S-parameter benches

* feed the supply through 0.2 nH
Vsupply supply 0 {vdd}
Lfeed supply vcc 200p

* hold the amplifier on through 1 kohm from the supply
Ren supply en 1k

* hold the gain step off through 1 kohm; a bench takes the low-gain mode by raising this source to the supply
Vgain_low gain_drive 0 dc 0
Rgain_low gain_drive gain_low 1k

* drive the ports, input AC-coupled
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock port1 rfin 100p
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

Xdut rfin rfout vcc 0 en gain_low truka_lna
