* Ports and supply of the amplifier's S-parameter benches

* feed the supply through 0.2 nH
Vsupply supply 0 {vdd}
Lfeed supply vcc 200p

* hold the amplifier on through 1 kohm from the supply
Ren supply en 1k

* drive the ports, input AC-coupled
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock port1 rfin 100p
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

Xdut rfin rfout vcc 0 en truka_lna
