Matched 6 dB pad noise figure
* A matched 50 ohm T pad of loss 4 at 290 K has a noise figure of exactly 6.0206 dB.
* The second sweep stands for the low-gain mode with a matched pad of loss 10, exactly 10 dB at 290 K.
.temp 16.85

* silence the source and the load, as the amplifier bench does
Vsource source 0 dc 0 ac 1
Rsource source in 50 noisy=0
Rseries1 in mid 16.6667
Rshunt mid 0 66.6667
Rseries2 mid out 16.6667
Rload out 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) vsource lin 21 26G 36G
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise
noise v(out) vsource lin 1 31G 31G 1
set filetype=ascii
write noise_devices.raw all

* swap in the 10 dB pad
alter rseries1 = 25.9747
alter rseries2 = 25.9747
alter rshunt = 35.1364
noise v(out) vsource lin 21 26G 36G
setplot noise4
let inoise = inoise_spectrum
wrdata noise_low.txt inoise
.endc
.end
