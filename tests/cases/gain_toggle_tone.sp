Gain toggle script on a tone of known envelope
* A 31 GHz tone of 0.1 V falls to 10 dB less with a time constant TAU_LOW after the drive rises at 10.05 ns,
* and returns with TAU_HIGH after it falls at 135.05 ns. Its level is within 1 dB of the final one
* TAU_LOW ln(17.721) = 28.747 ns after the first edge for 10 ns, and TAU_HIGH ln(6.2877) = 9.193 ns after the
* second for 5 ns, plus the envelope window's lag of up to 10 periods (0.32 ns).
.param tau_low=10n tau_high=5n low=0.316228

.options interp

* the drive, as the bench's
Vdrive drive 0 pwl(0 0 10n 0 10.1n 1.5 135n 1.5 135.1n 0)

* the tone
Bout out 0 v = 0.1 * sin(2 * pi * 31e9 * time) * (time < 10.05n ? 1 : (time < 135.05n ? low + (1 - low) * exp(-(time - 10.05n) / tau_low) : 1 - (1 - low) * exp(-(time - 135.05n) / tau_high)))
Rout out 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1.00806p 260n 0 1.00806p
let vout = v(out)
let vgain_low = v(drive)
wrdata gain_toggle.txt vout vgain_low
.endc
.end
