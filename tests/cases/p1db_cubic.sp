One-tone compression of a known cubic
* The output is a1 x - a3 x^3 of the source's open-circuit voltage x: a1 = 3 and a3 = 100 with gain_low
* at ground, a1 = 1 and a3 = 10 with it at the supply. A tone of peak A gives a1 A - 3/4 a3 A^3, which is
* 1 dB under a1 A where A^2 = 4/3 a1 / a3 (1 - 10^(-1/20)). The available power A^2 / 400 ohm is then
* -19.636 dBm and -14.407 dBm, at small-signal gains of 20 log10(2 a1): 15.563 dB and 6.021 dB.
.param vdd=1.5

* supply and gain step
Vsupply supply 0 {vdd}
Vgain_low gain_drive 0 dc 0
Rgain_low gain_drive gain_low 1k

* drive one tone from 50 ohm
Vtone source 0 dc 0 sin(0 1m 31G)
Rsource source port1 50
Rinput port1 0 50

* shape the output
Bout rfout 0 v = (v(gain_low) > 0.75 ? 1 : 3) * v(source) - (v(gain_low) > 0.75 ? 10 : 100) * v(source) * v(source) * v(source)
Rload rfout 0 50

.options interp
.end
